comparator: trip window, delay, blanking, a long kick and the watchdog

* SUPPLIES AND BIAS
VDD vdd 0 PWL(0 0 5u {vdd})                         $ power-up ramp, every node from 0 V
* bias converter's NMOS mirror, fed 1 uA by the bench
IREF vdd nbd 1u
XMBD nbd nbd 0 0 sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBO ibias nbd 0 0 sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
VBG bg 0 PWL(0 0 5u 1.2)
RBG bg inn 2k

* INTEGRATOR OUTPUT
* Slow ramps for the trip points, then a 50 mV/us crossing followed by a 1.5 us
* kick 300 mV past the far threshold, then a quiet input for the watchdog.
VSIG sig 0 PWL(0 1.10 5u 1.10 105u 1.30 110u 1.30 210u 1.10 216u 1.10
+ 218.4u 1.22 218.45u 0.90 219.9u 0.90 220.1u 1.35 225.1u 1.10)
RSIG sig inp 10k
CSIG inp 0 30f

XDUT inp inn ibias out restart vdd 0 comparator

* LOADS
XLD1 out o1 vl vdd 0 ls_down
XLD2 restart o2 vl vdd 0 ls_down
VL vl 0 PWL(0 0 5u {vlogic})

* Only trapezoidal integration with a tight truncation tolerance got through the
* logic's edges; gear, or a looser tolerance, stopped with a time step too small.
.option method=trap reltol=1e-4 trtol=1
.control
save v(inp) v(out) v(restart) v(xdut.blank) i(vdd)
tran 20n 700u 0 200n uic
meas tran vup find v(inp) when v(out)=1.65 rise=1 from=20u
meas tran vdn find v(inp) when v(out)=1.65 fall=1 from=20u
* apparent window on the 2 mV/us ramps: the stage has no hysteresis of its own
let window = (vup - vdn)*1000
echo "window_mv = $&window"

meas tran tcross when v(inp)=1.2 rise=1 from=216u
meas tran tedge when v(out)=1.65 rise=1 from=216u
let tpd = (tedge - tcross)*1e9
echo "tpd_ns = $&tpd"

meas tran tkick when v(out)=1.65 rise=1 from=216u
meas tran tblank when v(xdut.blank)=1.65 fall=1 from=216u
let tb = (tblank - tkick)*1e6
echo "t_blank_us = $&tb"

* edges in the kick window: exactly two are real
let vo = v(out)
let tv = time
let n = length(vo)
let edges = 0
let i = 1
while i < n
  if tv[i] > 216e-6
    if tv[i] < 226e-6
      let a = vo[i] - 1.65
      let b = vo[i-1] - 1.65
      if a*b < 0
        let edges = edges + 1
      end
    end
  end
  let i = i + 1
end
let false = edges - 2
echo "false_edges = $&false"

meas tran tlast when v(out)=1.65 fall=1 from=220u
meas tran twd when v(restart)=1.65 rise=1
meas tran twdf when v(restart)=1.65 fall=1
let wd = (twd - tlast)*1e6
let rs = (twdf - twd)*1e6
echo "t_wd_us = $&wd"
echo "restart_us = $&rs"

meas tran iavg avg i(vdd) from=20u to=50u
let idd = -iavg*1e6
echo "idd_ua = $&idd"
.endc
.end
