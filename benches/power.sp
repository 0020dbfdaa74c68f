* Power bench

.include setup.spice

.save v(vdd) i(vdd)
.tran 20n 60u

.control
run
meas tran supply_avg avg i(vdd) from=50u to=60u
let power_uw = -supply_avg * v(vdd)[length(time)-1] * 1e6
let supply_ua = -supply_avg * 1e6
echo "supply_ua = $&supply_ua"
echo "power_uw = $&power_uw"
.endc

.end
