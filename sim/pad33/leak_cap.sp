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
.option klu
.temp @TEMP@

Vdd vdd 0 @VDD@
XDUT pad core vdd 0 pad33
@VICTIM@XMPV out core vdd vdd sg13_hv_pmos w=4u l=0.5u
@VICTIM@XMNV out core 0 0 sg13_hv_nmos w=2u l=0.6u
@VICTIM@Cout out 0 10f
Vpad pad 0 dc 0 ac 1

.control
op
let ilk0 = abs(i(Vpad))
set leak0 = $&ilk0
alter Vpad dc = 3.3
op
let ilk33 = abs(i(Vpad))
echo RESULT leak_0v=$leak0
echo RESULT leak_3v3=$&ilk33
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
