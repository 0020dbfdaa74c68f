* Power bench

.include setup.spice

.save v(vdd) i(vdd) i(vdd_in)
.tran 20n 60u

.control
run
meas tran supply_avg avg i(vdd) from=50u to=60u
meas tran input_avg avg i(vdd_in) from=50u to=60u
let supply_ua = -supply_avg * 1e6
let input_ua = -input_avg * 1e6
let power_uw = (supply_ua + input_ua) * v(vdd)[length(time)-1]
echo "supply_ua = $&supply_ua"
echo "input_supply_ua = $&input_ua"
echo "power_uw = $&power_uw"
.endc

.end
