Integrator OTA input noise with the summing-node loads
.include cells/integrator_ota.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias ibias 0 dc 2u
rbias ibias 0 50meg
xcbias ibias 0 cparasitic c=100f

* REFERENCE
* The reference source resistance and the selector switches are noiseless here, because their noise
* belongs to the reference and kT/C terms of the resolution budget and not to the OTA.
vbg bg 0 dc 1.2 ac 1
rbg bg inp 2k noisy=0
xcbg inp 0 cparasitic c=0.5p

* SUMMING NODE
xcs vg bs cap_cmim w=81.6u l=81.6u
rsws bs 0 1k noisy=0
xco1 vg bo1 cap_cmim w=23.05u l=23.05u
rswo1 bo1 0 1k noisy=0
xco2 vg bo2 cap_cmim w=23.05u l=23.05u
rswo2 bo2 0 1k noisy=0
xcdrain vg 0 cparasitic c=50f

* INTEGRATOR
xota inp vg vint ibias vdd 0 integrator_ota
xcint vg vint cap_cmim w=81.6u l=81.6u
xcmp vint 0 cparasitic c=30f

* DC PATH
* A capacitor-only integrator has no DC operating point. The inductor closes the loop at DC, so VINT
* settles at VBG, and is an open circuit (over 60 Tohm) from 10 Hz up.
lfb vint vg 1e12

.control
op
noise v(vint) vbg dec 10 10 1e4 1
setplot noise1
let gain = onoise_spectrum/inoise_spectrum

* contributions at 10 kHz, input-referred
let pair_nv = 1e9*onoise_n.xota.xmp2.nsg13_hv_pmos[30]/gain[30]
let fold_nv = 1e9*onoise_n.xota.xmn2.nsg13_hv_nmos[30]/gain[30]
let degen_nv = 1e9*onoise_n.xota.xrd2.nr1[30]/gain[30]
let mirror_nv = 1e9*onoise_n.xota.xmp4.nsg13_hv_pmos[30]/gain[30]
print pair_nv fold_nv degen_nv mirror_nv

let en_10_nv = 1e9*inoise_spectrum[0]
let en_10k_nv = 1e9*inoise_spectrum[30]
print en_10k_nv en_10_nv
.endc

.end
