two-level test deck for the device list
.include tests/cases/headroom/levels.spice
vdd vdd 0 1.8
xdut in out vdd 0 pair
.control
op
.endc
.end
