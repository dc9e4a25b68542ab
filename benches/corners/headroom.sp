kapcuffamp saturation margin bench
.include benches/fixture/channel.sp
* every node, and the device quantities copied into the plot after each operating point
.save all
* The leads hang on teraohm elements, so at slow_cold the operating point needs a start near vcm05 and more
* iterations than the default. The resistor between the leads carries no current at the operating point; it
* keeps the solver's residue off the lead difference, which the INA would move ina_out by twenty times.
.nodeset v(inp)=0.5 v(inn)=0.5
.option itl1=1000 itl2=1000
rleads inp inn 1g
vdd vdd 0 {vdd}
vsp sp 0 dc 0
vsn sn 0 dc 0

* stands in for an INA offset: a DC current into ina_out flows through R_F to vref06
ioffset 0 xdut.ina_out dc 0

.control
* an extracted cell names its devices as the extraction did, so the script is typed from this run's netlist
shell PYTHONPATH=$ROOT python3 -m measure.headroom script $ROOT benches/corners/headroom.sp cells.spice quantities.ng

op
source quantities.ng
write op.raw
let level = v(xdut.ina_out)
set level = "$&level"

* each side: a 1 uA trial, then the current that moves ina_out by 50 mV
alter ioffset dc = 1u
op
let current = 1u * 0.05 / (v(xdut.ina_out) - $level)
set current = "$&current"
alter ioffset dc = $current
op
source quantities.ng
write op_plus.raw

alter ioffset dc = -1u
op
let current = -1u * 0.05 / ($level - v(xdut.ina_out))
set current = "$&current"
alter ioffset dc = $current
op
source quantities.ng
write op_minus.raw
.endc
.end
