gds read cdac.gds
load cdac
select top cell
expand
plot pnm cdac.pnm 900
quit -noprompt
