# picture of the comparator layout: run from build/layout by make layout-png.
# magic plots the drawn cell in its display colours to comparator.pnm, 700
# pixels wide; scripts/png.tcl turns it into doc/comparator_layout.png
load comparator
select top cell
expand
plot pnm comparator.pnm 700
quit -noprompt
