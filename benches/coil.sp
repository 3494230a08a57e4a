coil: quality factor of the lumped coil model at f0, 2f0 and 3f0
* ==============================================================================
* coil.sp  Coil model's Q, inductance law and DC resistance
* ==============================================================================

.param lcoil = 2.6n
.csparam lcoil = {lcoil}

.include ../circuits/coil.spice

xcoil   A 0 coil l={lcoil}
vtest   A 0 dc 0 ac 1

.options num_threads=1

.control
op
ac lin 3 2.4e9 7.2e9
let z     = -1/i(vtest)
let q     = imag(z)/real(z)
let q_f0  = q[0]
let q_2f0 = q[1]
let q_3f0 = q[2]
echo "q_f0 = $&q_f0"
echo "q_2f0 = $&q_2f0"
echo "q_3f0 = $&q_3f0"

* inductance at 0.1 and 7.2 GHz against 2.4 GHz
* The 0.1 GHz grid puts 0.1, 2.4 and 7.2 GHz at points 0, 23 and 71.
ac lin 72 0.1e9 7.2e9
let z           = -1/i(vtest)
let l           = imag(z)/(2*pi*real(frequency))
let l_ratio_0p1 = l[0]/l[23]
let l_ratio_7p2 = l[71]/l[23]
echo "l_ratio_0p1 = $&l_ratio_0p1"
echo "l_ratio_7p2 = $&l_ratio_7p2"

alter vtest dc = 0.001
op
let rdc = -0.001/i(vtest)
let esr0 = 2*pi*2.4e9*$&lcoil/10
let dc_share_pct = 100*rdc/esr0
echo "dc_share_pct = $&dc_share_pct"
.endc
.end
