model sweep: whole PA, stepped carrier amplitude at 2.4 GHz
* ==============================================================================
* model_sweep.sp  Stepped-amplitude drive sweep of the whole PA
* ==============================================================================
* benches/model.py puts the models, the cells, the envelope (venv) and the
* step timing (.param) ahead of these lines.

.include ../circuits/ccf_pa.spice
.include ../circuits/input_match.spice
.include ../circuits/interstage.spice
.include ../circuits/output_network.spice

* device under test
xdut    RFIN RFOUT EN VDD VDD_PA 0 ccf_pa

* stepped carrier from a 50 ohm source
* ENV holds the source's peak EMF; each step ramps over one carrier period.
* vac carries the unit EMF of the small-signal analysis only.
bsrc    SRCB 0 v = v(env)*sin(2*pi*freq*time)
vac     SRC SRCB dc 0 ac 1
rsrc    SRC RFIN 50
rload   RFOUT 0 50

* supplies, VDD_PA through the package lead
vdd     VDD 0 {vdd}
vpa     VPA 0 {vdd_pa}
llead   VPA LEAD 1n
rlead   LEAD VDD_PA 0.1

* enable, asserted before the analysis starts
ven     ENSRC 0 {vdd}
ren     ENSRC EN 100

.csparam freq  = {freq}
.csparam tstep = {1/(freq*points)}
.csparam tstop = {tstop}

.control
op
ac lin 1 $&freq $&freq
let gain_small = 2*v(rfout)
let gain_re = real(gain_small)
let gain_im = imag(gain_small)
echo "gain_small_re = $&gain_re" > model_ac.txt
echo "gain_small_im = $&gain_im" >> model_ac.txt

tran $&tstep $&tstop 0 $&tstep
set wr_singlescale
set wr_vecnames
wrdata sweep.dat v(src) v(env) v(rfout) i(vdd) i(vpa)
.endc
.end
