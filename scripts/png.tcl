# png.tcl IN.pnm OUT.png NOTE
# writes a binary pnm (P6, 8 bits per colour) as a png: one IDAT chunk,
# filter 0 on every row, zlib from tcl itself, and NOTE as its Comment text
if {[llength $argv] != 3} { puts stderr "usage: tclsh png.tcl IN.pnm OUT.png NOTE"; exit 2 }
lassign $argv input output note

set file [open $input rb]
set data [read $file]
close $file

# header: magic, width, height, maxval, each after white space or comments
set fields {}
set position 0
while {[llength $fields] < 4} {
    if {![regexp -indices {\A(?:\s|#[^\n]*\n)*(\S{1,20})} [string range $data $position [expr {$position + 200}]] -> token]} {
        puts stderr "$input: truncated header"; exit 1
    }
    lassign $token start end
    lappend fields [string range $data [expr {$position + $start}] [expr {$position + $end}]]
    set position [expr {$position + $end + 1}]
}
lassign $fields magic width height maxval
if {$magic ne "P6" || $maxval != 255 || ![string is integer -strict $width] || ![string is integer -strict $height]} {
    puts stderr "$input: not an 8-bit binary pnm"; exit 1
}
incr position
set stride [expr {3 * $width}]
if {[string length $data] - $position != $stride * $height} {
    puts stderr "$input: [expr {[string length $data] - $position}] bytes of pixels, [expr {$stride * $height}] expected"; exit 1
}

set rows {}
for {set row 0} {$row < $height} {incr row} {
    set start [expr {$position + $row * $stride}]
    append rows \x00 [string range $data $start [expr {$start + $stride - 1}]]
}

source [file join [file dirname [info script]] png_chunk.tcl]
set png "\x89PNG\r\n\x1a\n"
append png [chunk IHDR [binary format IIccccc $width $height 8 2 0 0 0]]
append png [chunk tEXt "Comment\x00[encoding convertto iso8859-1 $note]"]
append png [chunk IDAT [zlib compress $rows 9]]
append png [chunk IEND ""]

set file [open $output wb]
puts -nonewline $file $png
close $file
puts "$output: $width x $height"
