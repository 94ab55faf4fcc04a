set cell $env(CAPS_CELL)
cd $env(CAPS_DIR)
load $cell
select top cell
flatten ${cell}_flat
load ${cell}_flat
select top cell
extract all
ext2spice cthresh 0
ext2spice -o $cell.caps.spice
quit -noprompt
