* pad33 bench 3: leakage from PAD at @TEMP@ °C with the pad at 0 V and at 3.3 V, and the pad's
* small-signal capacitance at 0 V and 1.65 V (1 MHz), the chip powered (VDD @VDD@ V, VSS 0 V) and
* nothing else at CORE: the figures are the cell's own. With VICTIM empty the victim inverter of
* bench 1 sits at CORE (py/pad33.py prints its Miller share as a note beside the cell's figure).
* Leakage is the current the pad source must supply, |I(Vpad)|, so it counts every path: both
* primary diodes, the series resistor into the secondary diodes and the local clamps.
.lib cornerMOShv.lib @MOS@
.lib cornerRES.lib @RES@
.lib cornerDIO.lib @DIO@
.include @DUT@
* Tolerances for nA: the extracted view has thousands of nodes, each converged to abstol; at
* ngspice's default (1 pA a node, reltol 1e-3) their sum put 1.6 nA of false current into the pad
* at 3.3 V (ss 125 C), which the KCL check below caught.
* vntol 1e-12 V: an ON device's channel (the trigger and coupling capacitors', the drivers',
* 0.1-1 S) turns a node voltage error of vntol into a current error of vntol x g; at 1e-9 V the
* second generation's cell (issue 14) ended runs with 0.65-2.8 % of KCL residual (0.1-3 nA at
* 125 C, pA at -40 C), which the check refused, and its extraction fell from gmin and source
* stepping to a transient op of minutes; at 1e-12 V every run tried met KCL within 3e-4 and the
* extraction converged in 34 s, the same figures (2.462 nA, 264.7 fF at ss/bcs 125 C).
.option klu abstol=1e-15 reltol=1e-6 vntol=1e-12
.temp @TEMP@

Vdd vdd 0 @VDD@
* Ammeters at the cell's four ports: the bench checks its own operating point (the currents into
* the cell add up; py/pad33.py run_many) before it reports a figure.
VAPAD pad dut_pad 0
VACORE core dut_core 0
VAVDD vdd dut_vdd 0
VAVSS 0 dut_vss 0
XDUT dut_pad dut_core dut_vdd dut_vss pad33
@VICTIM@XMPV out core vdd vdd sg13_hv_pmos w=4u l=0.5u
@VICTIM@XMNV out core 0 0 sg13_hv_nmos w=2u l=0.6u
@VICTIM@Cout out 0 10f
Vpad pad 0 dc 0 ac 1

.control
op
* operating-point check: KCL over the cell's ports, relative to the largest port current
let kcl_n = abs(i(VAPAD) + i(VACORE) + i(VAVDD) + i(VAVSS))
let kcl_d = abs(i(VAPAD)) + abs(i(VACORE)) + abs(i(VAVDD)) + abs(i(VAVSS))
let kcl0 = kcl_n / kcl_d
set kcl0s = $&kcl0
let ilk0 = abs(i(Vpad))
set leak0 = $&ilk0
alter Vpad dc = 3.3
op
* operating-point check: KCL over the cell's ports, relative to the largest port current
let kcl_n = abs(i(VAPAD) + i(VACORE) + i(VAVDD) + i(VAVSS))
let kcl_d = abs(i(VAPAD)) + abs(i(VACORE)) + abs(i(VAVDD)) + abs(i(VAVSS))
let kcl1 = kcl_n / kcl_d
let ilk33 = abs(i(Vpad))
echo RESULT leak_0v=$leak0
echo RESULT leak_3v3=$&ilk33
let kcl0 = $kcl0s
let kcl = kcl0 + (kcl1 - kcl0) * (kcl1 gt kcl0)
echo RESULT kcl=$&kcl
alter Vpad dc = 0
ac lin 1 1meg 1meg
let cp0 = real(abs(imag(i(Vpad)))/(2*pi*1e6))
set cap0 = $&cp0
alter Vpad dc = 1.65
ac lin 1 1meg 1meg
let cp165 = real(abs(imag(i(Vpad)))/(2*pi*1e6))
echo RESULT cap_0v=$cap0
echo RESULT cap_1v65=$&cp165
.endc
.end
