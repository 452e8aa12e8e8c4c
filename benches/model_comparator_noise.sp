model: comparator input noise at its trip point, from .noise of the first stage

* SUPPLIES AND BIAS
* The converter's NMOS mirror, fed 1 uA by the bench, as in the comparator's own bench
VDD vdd 0 {vdd}
VREF vref 0 {vdd}
IREF vref nbd 1u
XMBD nbd nbd 0 0 sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBO ibias nbd 0 0 sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
CNBD nbd 0 1p

* INPUTS
* Both inputs sit at VBG through the reference's and the integrator's source
* resistance, made noiseless so that only the comparator's own noise is read.
VBG bg 0 dc 1.2
RBG bg inn 2k noisy=0
VSIG sig 0 dc 1.2 ac 1
RSIG sig inp 20k noisy=0
CSIG inp 0 4.3p

* OUTPUTS HELD
* The watchdog and the arming logic make a relaxation loop with no operating point,
* so OUT and RESTART are held low by the bench. The first stage's bias, and the
* hysteresis current that OUT steers, are then those of a low comparator at its
* upper trip point.
XDUT inp inn ibias out restart vdd 0 comparator
VOUT out 0 dc 0
VRESTART restart 0 dc 0

.control
op

* Input-referred noise of the first stage, whose output is read differentially.
* The model band-limits it by the comparator's delay, since the later stages only
* narrow the band.
noise v(xdut.na, xdut.nb) vsig dec 10 1 1e9 1
setplot noise1
wrdata model_comparator_noise.txt inoise_spectrum
let cmp_gain = onoise_spectrum[0]/inoise_spectrum[0]
let en_10k_nv = 1e9*inoise_spectrum[40]
echo "cmp_gain = $&cmp_gain"
echo "cmp_en_10k_nv = $&en_10k_nv"
.endc

.end
