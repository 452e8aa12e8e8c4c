model: OTA noise, bias current noise, excitation current and capacitances
.include $ROOT/cells/integrator_ota.spice
.include $ROOT/cells/vi_converter.spice

* SUPPLY
vdd vdd 0 {vdd}

* REFERENCE
* The reference source resistance, the string and the selector switches are noiseless,
* because their noise belongs to the kT/C terms of the model and not to the OTA or the
* excitation current.
vbg bg 0 dc 1.2 ac 1
rbg bg inp 2k noisy=0
xcbg inp 0 cparasitic c=0.5p

* BIAS AND EXCITATION
* The converter at the mid trim code drives the string at rth_ratio 0.55 through an
* ammeter, and its other outputs drive diode loads like the blocks they feed. I_ref,
* which the copy cells follow, runs into a noiseless 220 kohm, so that its voltage is
* about that on the thermistor.
xvi inp vdd 0 0 0 0 exc iref ibias ibcmp ibisrc vdd 0 vi_converter
vexc exc exc_b dc 0
rref exc_b mid 4k noisy=0
rth mid 0 2.2k noisy=0
vri ri 0 {vdd}
rri ri iref 220k noisy=0
xlcmp ibcmp ibcmp vdd vdd sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlsrc ibisrc ibisrc vdd vdd sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcbias ibias 0 cparasitic c=100f

* SUMMING NODE
* C_s, the two pedestal units and C_int at the top level's sizes
xcs vg bs cap_cmim w=81.65u l=81.65u
rsws bs 0 1k noisy=0
xco1 vg bo1 cap_cmim w=23.57u l=23.57u
rswo1 bo1 0 1k noisy=0
xco2 vg bo2 cap_cmim w=23.57u l=23.57u
rswo2 bo2 0 1k noisy=0
xcdrain vg 0 cparasitic c=50f

* INTEGRATOR
xota inp vg vint ibias vdd 0 integrator_ota
xcint vg vint cap_cmim w=81.65u l=81.65u
xcmp vint 0 cparasitic c=30f
* The inductor closes the loop at DC, so VINT settles at VBG, and is open from 1 Hz up.
lfb vint vg 1e12

* CURRENT NOISE
* Gains set after the operating point: v(erel) and v(irel) carry the relative noise of
* I_exc and of I_ref, and v(ratio) = v(mid)/V(mid) + v(iref)/(I_ref R_ri) that of
* I_exc/I_ref, in which the converter core's own noise cancels. The three together
* split the noise into the core's and each mirror's own.
e1 ratio half mid 0 1
e2 half 0 iref 0 1
e3 irel 0 iref 0 1
e4 erel 0 mid 0 1

* CAPACITOR PROBES
* Two selectors, each with VG held at VBG through an ammeter: one drives REFP through
* its closed switch for C_s, the other drives VBG through pedestal unit A for C_o.
* C_int sits in the top level, which is no cell, so one cap_cmim of its size stands
* in for it.
vsrefp sa_refp 0 dc 0.4 ac 1
vsrefn sa_refn 0 dc 0.2
vsvbg sa_vbg 0 dc 1.2
vsvg sa_vg 0 dc 1.2
xsela sa_refp sa_refn sa_refn 0 sa_vbg sa_vg vdd 0 0 0 0 0 vdd 0 selector
vsbrefn sb_refn 0 dc 0.2
vsbvbg sb_vbg 0 dc 1.2 ac 1
vsbvg sb_vg 0 dc 1.2
xselb sb_refn sb_refn sb_refn 0 sb_vbg sb_vg 0 vdd 0 0 vdd 0 vdd 0 selector
vpci pci 0 dc 0 ac 1
xpci pci 0 cap_cmim w=81.65u l=81.65u

.control
op
let exc_ua = 1e6*i(vexc)
let vmid_mv = 1e3*v(mid)
let iref_na = 1e9*(v(ri) - v(iref))/220k
let gmid = 1/v(mid)
let giref = 1/(v(ri) - v(iref))
print exc_ua vmid_mv iref_na
alter @e1[gain] = $&gmid
alter @e2[gain] = $&giref
let girel = -giref
alter @e3[gain] = $&girel
alter @e4[gain] = $&gmid

ac lin 1 1e6 1e6
let cs_pf = 1e12*abs(i(vsvg))/(2*pi*1e6)
let co_pf = 1e12*abs(i(vsbvg))/(2*pi*1e6)
let cint_pf = 1e12*abs(i(vpci))/(2*pi*1e6)
print cs_pf co_pf cint_pf

* OTA input noise, ten points a decade from 1 Hz to 10 MHz
noise v(vint) vbg dec 10 1 1e7 1
setplot noise1
wrdata model_ota_noise.txt inoise_spectrum
let en_10_nv = 1e9*inoise_spectrum[10]
let en_10k_nv = 1e9*inoise_spectrum[40]
print en_10_nv en_10k_nv

* Relative noise of I_exc/I_ref, I_ref and I_exc
noise v(ratio) vbg dec 10 1 1e5 1
setplot noise3
wrdata model_ratio_noise.txt onoise_spectrum
noise v(irel) vbg dec 10 1 1e5 1
setplot noise5
wrdata model_iref_noise.txt onoise_spectrum
noise v(erel) vbg dec 10 1 1e5 1
setplot noise7
wrdata model_exc_noise.txt onoise_spectrum
.endc

.end
