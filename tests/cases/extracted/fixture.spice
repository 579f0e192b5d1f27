* made-up bench
Vsupply vdd 0 1.8
.include $ROOT/top.spice
xdut in out vdd 0 top
