# The macro's LEF abstract from its GDS, by Magic (make lef): every label of
# the top cell made a port, the inside hidden as obstruction.
gds read build/gds/tahgm.gds
load tahgm
select top cell
port makeall
lef write build/lef/tahgm.lef -hide
quit -noprompt
