carrier: whole PA, CW carrier at the rated drive
* ==============================================================================
* carrier.sp  Whole PA at the rated drive, one carrier frequency
* ==============================================================================

.param freq     = 2.4e9
.param pin_dbm  = 0
.param vsrc_pk  = {sqrt(8*50*1e-3*pwr(10, pin_dbm/10))}
.param settle   = {60/freq}
.param tstop    = {settle + 20/freq}
.param tstep    = {1/(freq*100)}
.csparam freq   = {freq}
.csparam tstop  = {tstop}
.csparam tstep  = {tstep}
.csparam pin_dbm = {pin_dbm}
.csparam vdd_level = {vdd}
.csparam vdd_pa_level = {vdd_pa}

.include ../circuits/ccf_pa.spice
.include ../circuits/bias.spice
.include ../circuits/driver.spice
.include ../circuits/input_match.spice
.include ../circuits/interstage.spice
.include ../circuits/power_stage.spice
.include ../circuits/output_network.spice
.include ../circuits/coil.spice

* device under test
xdut    RFIN RFOUT EN VDD VDD_PA 0 ccf_pa

* 50 ohm source and load
vsrc    SRC 0 dc 0 ac 1 sin(0 {vsrc_pk} {freq})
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

* drain-capacitance fixture
* A second power_stage at the same bias, its drain on an AC source, gives
* the device's drain admittance at the operating point for de-embedding.
* A buffer copies VG, because the fixture's own bias replica would load VG.
xcds    GCDS DCDS VGCDS 0 power_stage
ecds    VGCDS 0 xdut.vg 0 1
vcds    DCDS 0 dc {vdd_pa} ac 0
.probe  i(xcds,2)

.options num_threads=1

.control
op
let idle_pa_ma  = -i(vpa)*1e3
let idle_vdd_ma = -i(vdd)*1e3
echo "idle_pa_ma = $&idle_pa_ma" > carrier_op.txt
echo "idle_vdd_ma = $&idle_vdd_ma" >> carrier_op.txt

ac lin 1 $&freq $&freq
let s21    = 2*v(rfout)
let gain_ss_db = db(s21)
echo "gain_ss_db = $&gain_ss_db" >> carrier_op.txt

alter vsrc acmag = 0
alter vcds acmag = 1
ac lin 1 $&freq $&freq
let y_cds  = xcds:d#branch
let cds_pf = imag(y_cds)/(2*pi*$&freq)*1e12
echo "freq = $&freq" >> carrier_op.txt
echo "pin_dbm = $&pin_dbm" >> carrier_op.txt
echo "vdd = $&vdd_level" >> carrier_op.txt
echo "vdd_pa = $&vdd_pa_level" >> carrier_op.txt
echo "cds_pf = $&cds_pf" >> carrier_op.txt

tran $&tstep $&tstop 0 $&tstep
set wr_singlescale
set wr_vecnames
wrdata carrier.dat v(src) v(rfin) v(rfout) v(xdut.d) v(xdut.g) v(xdut.drv) v(xdut.in) i(vdd) i(vpa) l.xdut.xon.xld.l0#branch l.xdut.xon.xl2.l0#branch l.xdut.xon.xls.l0#branch l.xdut.xis.xlf.l0#branch
.endc
.end
