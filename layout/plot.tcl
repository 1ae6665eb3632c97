set cell $env(CELL)
gds read $cell.gds
load $cell
select top cell
expand
plot pnm $cell.pnm 900
quit -noprompt
