* pad33 bench 1: 2 kV HBM zap into PAD, in one of the four modes of the reference paper
* (PS/NS: positive/negative zap to VSS with VDD floating; PD/ND: to VDD with VSS floating).
*
* Tester (bench only): C 100 pF charged to @VZAP@ V, R 1.5 kΩ (ANSI/ESDA/JEDEC JS-001 network),
* series L 7.5 µH, stray Cs 1 pF across R+L and Ct 10 pF at the DUT pin: the parasitics commonly
* used to reproduce the JS-001 short-circuit waveform; this network gives Ipk 1.21 A at 17.9 ns
* into a short at 2 kV (sim/hand/hbm_short.sp, tests/test_hand.py). Cs is charged with C (ic)
* so that the pulse starts from the stored charge, not from an ideal step. The sign-off charges
* it to the voltage that gives the top of the JS-001 window (1.48 A) into a short: this same deck
* with a shorted DUT calibrates it (py/pad33.py, hbm_calibration).
* The floating rail is tied to the tester ground through 1 GΩ only: no decoupling on it (a
* pessimistic floating rail).
*
* Victim at CORE: an HV CMOS inverter input (sg13_hv_pmos 4/0.5 µm, sg13_hv_nmos 2/0.6 µm), its
* output loaded with 10 fF. Figure: the worst |VGS| and |VGB| of either device over the pulse.
*
* Models: MOS @MOS@, rppd @RES@, diodes @DIO@. The drawn diodes are dantenna/dpantenna to LVS;
* in this SPICE view they are the kit's forward-characterised ESD cards (diodevdd_mod,
* diodevss_mod) scaled to the drawn junction area (see docs/pad33.md).
.lib cornerMOShv.lib @MOS@
.lib cornerRES.lib @RES@
.lib cornerDIO.lib @DIO@
.include @DUT@
.option method=gear klu
.temp @TEMP@

Chbm hv 0 100p ic=@VZAP@
Rhbm hv n1 1.5k
Lhbm n1 zap 7.5u ic=0
Cs hv zap 1p ic=@VZAP@
Ct zap 0 10p
* The tester's probe meets the pad through a 1 mΩ contact (a current probe, not an element of
* the cell).
Rprobe zap pad 1m

* Ammeters at the cell's four ports: the bench checks its own operating point (the currents into
* the cell add up; py/pad33.py run_many) before it reports a figure.
VAPAD pad dut_pad 0
VACORE core dut_core 0
VAVDD vdd dut_vdd 0
VAVSS vss dut_vss 0
XDUT dut_pad dut_core dut_vdd dut_vss pad33
* Victim inverter
XMPV out core vdd vdd sg13_hv_pmos w=4u l=0.5u
XMNV out core vss vss sg13_hv_nmos w=2u l=0.6u
Cout out vss 10f

* Grounded rail and floating rail
Vgnd @GND@ 0 0
Rfloat @FLOAT@ 0 1G

.control
save all
@ESD_SAVE@
tran 0.05n @TSTOP@ uic
let ipad = i(Lhbm)
let iabs = abs(ipad)
let vpadabs = abs(v(pad) - v(@GND@))
let vgsp = abs(v(core) - v(vdd))
let vgsn = abs(v(core) - v(vss))
let vrail = abs(v(vdd) - v(vss))
meas tran ipk max iabs
meas tran vgsp_pk max vgsp
meas tran vgsn_pk max vgsn
meas tran vrail_pk max vrail
meas tran vpad_pk max vpadabs
let vgate = (vgsp + vgsn + abs(vgsp - vgsn)) / 2
meas tran vgate_pk max vgate
echo RESULT ipk=$&ipk
echo RESULT vgs_p=$&vgsp_pk
echo RESULT vgs_n=$&vgsn_pk
echo RESULT v_gate=$&vgate_pk
echo RESULT v_rail=$&vrail_pk
echo RESULT v_pad=$&vpad_pk
@ESD_MEAS@
wrdata @WAVE@ v(pad) v(core) v(vdd) v(vss) ipad
* operating-point check: KCL over the cell's ports (largest residual over the run, relative to
* the largest port current) and the transient's end reached (ngspice may abort one early)
let kcl_sum = abs(i(VAPAD) + i(VACORE) + i(VAVDD) + i(VAVSS))
let kcl_ref = abs(i(VAPAD)) + abs(i(VACORE)) + abs(i(VAVDD)) + abs(i(VAVSS))
let kcl = vecmax(kcl_sum) / vecmax(kcl_ref)
let done = time[length(time) - 1] / @TSTOP@
echo RESULT kcl=$&kcl done=$&done
.endc
.end
