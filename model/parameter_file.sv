`timescale 1ns / 1ps

module parameter_file;

  localparam int COUNT = 20;

  string names [COUNT] = '{
    "temp_c", "vdd_v",
    "rect_stages", "rect_ideality", "rect_coupling", "rect_efficiency",
    "rect_tau_60_us", "rect_tau_140_us", "rect_idle_mv", "rect_noise_uv",
    "cmp_offset_0_mv", "cmp_offset_200_mv", "cmp_offset_450_mv",
    "cmp_step_a_0_mv", "cmp_step_a_200_mv", "cmp_step_a_450_mv",
    "cmp_step_b_0_mv", "cmp_step_b_200_mv", "cmp_step_b_450_mv",
    "cmp_noise_uv"
  };
  real values [COUNT];
  bit found [COUNT];
  bit loaded = 1'b0;
  string file;

  function automatic bit is_space(input byte c);
    return c == " " || c == 8'd9 || c == 8'd10 || c == 8'd13;
  endfunction

  function automatic string trim(input string text);
    int first;
    int last;
    first = 0;
    last = text.len() - 1;
    while (first <= last && is_space(text[first]))
      first++;
    while (last >= first && is_space(text[last]))
      last--;
    if (first > last)
      return "";
    return text.substr(first, last);
  endfunction

  function automatic bit is_digit(input byte c);
    return c >= "0" && c <= "9";
  endfunction

  function automatic bit is_name(input string text);
    if (text.len() == 0)
      return 1'b0;
    for (int i = 0; i < text.len(); i++)
      if (!(text[i] >= "a" && text[i] <= "z" || is_digit(text[i]) || text[i] == "_"))
        return 1'b0;
    return 1'b1;
  endfunction

  // $sscanf reads "1.5.3" as 1.5 and "." as 0, so the characters are checked first
  function automatic bit is_number(input string text);
    string rest;
    real number;
    bit digit;
    digit = 1'b0;
    if (text.len() == 0)
      return 1'b0;
    for (int i = 0; i < text.len(); i++) begin
      if (is_digit(text[i]))
        digit = 1'b1;
      else if (!(text[i] == "+" || text[i] == "-" || text[i] == "." || text[i] == "e" || text[i] == "E"))
        return 1'b0;
    end
    rest = text;
    if (!digit || $sscanf(rest, "%f%s", number, rest) != 1)
      return 1'b0;
    return number == number && number < 1.0e300 && number > -1.0e300;
  endfunction

  function automatic void load();
    int fd;
    int line_number;
    int equals;
    int index;
    string line;
    string name;
    string text;
    real number;

    if (loaded)
      return;
    line_number = 0;
    if (!$value$plusargs("params=%s", file))
      $fatal(1, "no parameter file, give +params=FILE");
    fd = $fopen(file, "r");
    if (fd == 0)
      $fatal(1, "cannot open parameter file %s", file);

    while ($fgets(line, fd)) begin
      line_number++;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          if (i == 0)
            line = "";
          else
            line = line.substr(0, i - 1);
          break;
        end
      line = trim(line);
      if (line.len() == 0)
        continue;

      equals = -1;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "=") begin
          equals = i;
          break;
        end
      if (equals <= 0 || equals == line.len() - 1)
        $fatal(1, "%s:%0d: not a name, an equals sign and a value", file, line_number);
      name = trim(line.substr(0, equals - 1));
      text = trim(line.substr(equals + 1, line.len() - 1));
      if (!is_name(name))
        $fatal(1, "%s:%0d: bad name '%s'", file, line_number, name);
      if (!is_number(text))
        $fatal(1, "%s:%0d: value of %s is not a number", file, line_number, name);
      void'($sscanf(text, "%f", number));

      index = -1;
      for (int i = 0; i < COUNT; i++)
        if (names[i] == name)
          index = i;
      if (index < 0)
        $fatal(1, "%s:%0d: unknown parameter %s", file, line_number, name);
      if (found[index])
        $fatal(1, "%s:%0d: %s given twice", file, line_number, name);
      values[index] = number;
      found[index] = 1'b1;
    end
    $fclose(fd);

    for (int i = 0; i < COUNT; i++)
      if (!found[i])
        $fatal(1, "%s: parameter %s missing", file, names[i]);
    loaded = 1'b1;
  endfunction

  function automatic real value(input string name);
    load();
    for (int i = 0; i < COUNT; i++)
      if (names[i] == name)
        return values[i];
    $fatal(1, "no parameter named %s", name);
    return 0.0;
  endfunction

endmodule
