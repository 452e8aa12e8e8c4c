level shifters: up and down delays, off edge against on edge

VDD vdd 0 PWL(0 0 2u {vdd})
VDDL vddl 0 PWL(0 0 2u {vlogic})
VIN src 0 PULSE(0 {vlogic} 4u 100p 100p 2u 4u)
XDRV a src vddl 0 sg13g2_buf_1
XUP a y vddl vdd 0 ls_up
CLOAD y 0 20f                                 $ a TG's gates and its route
XDN y yl vddl vdd 0 ls_down
XBUF yl_b yl vddl 0 sg13g2_buf_1

.option method=gear reltol=1e-4
.control
save v(a) v(y) v(yl) v(vdd) v(vddl)
tran 0.1n 12u 0 1n uic
let vhl = 0.5*v(vddl)[length(v(vddl))-1]
let vhh = 0.5*v(vdd)[length(v(vdd))-1]
meas tran ton trig v(a) val=$&vhl td=3.5u rise=1 targ v(y) val=$&vhh td=3.5u rise=1
meas tran toff trig v(a) val=$&vhl td=3.5u fall=1 targ v(y) val=$&vhh td=3.5u fall=1
meas tran tdn trig v(y) val=$&vhh td=3.5u rise=1 targ v(yl) val=$&vhl td=3.5u rise=1
let on_ns = ton*1e9
let off_ns = toff*1e9
let lead_ns = (ton - toff)*1e9
let down_ns = tdn*1e9
echo "up_on_ns = $&on_ns"
echo "up_off_ns = $&off_ns"
echo "off_lead_ns = $&lead_ns"
echo "down_ns = $&down_ns"
meas tran yhigh find v(y) at=5.9u
meas tran ylow find v(y) at=7.9u
let swing = (yhigh - ylow)/v(vdd)[length(v(vdd))-1]
echo "up_swing = $&swing"
.endc
.end
