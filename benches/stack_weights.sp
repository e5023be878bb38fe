* threshold weights of a stacked mirror unit at 50 nA: 1 mV on the source-end gate, the drain-end gate and all gates
.option reltol=1e-7 abstol=1e-16 vntol=1e-9
vdd vdd 0 3.3
vd d 0 1.5
iref vdd g 50n
xref g g g g 0 0 probe

* copies of the unit, each with its own current probe
vnominal d dnominal 0
xnominal dnominal g g g 0 0 probe
vsource d dsource 0
voffsource g gsource 1m
xsource dsource gsource g g 0 0 probe
vdrain d ddrain 0
voffdrain g gdrain 1m
xdrain ddrain g g gdrain 0 0 probe
vall d dall 0
vofall g gall 1m
xall dall gall gall gall 0 0 probe

.control
op
let weight_source = (i(vnominal) - i(vsource)) / i(vnominal) / 1m
let weight_drain = (i(vnominal) - i(vdrain)) / i(vnominal) / 1m
let weight_all = (i(vnominal) - i(vall)) / i(vnominal) / 1m
print weight_source weight_drain weight_all
.endc
.end
