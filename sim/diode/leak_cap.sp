* Finger-diode smoke bench: reverse leakage at 3.3 V and 125 C, junction capacitance at 0 V, 27 C.
* The placeholders are filled in by py/olguard_sim.py; the DUT is olguard's SPICE view.
* Ports of the DUT: A K (and an outer-ring port, tied to 0 here).
.lib cornerDIO.lib dio_tt
.include @DUT@
XDUT 0 k @EXTRA@ @CELL@
Vk k 0 dc 3.3 ac 1
.control
set temp = 125
op
let ileak = -i(Vk)
echo RESULT leak_a=$&ileak
set temp = 27
alter Vk dc = 0
ac lin 1 1meg 1meg
let cj = abs(imag(i(Vk)))/(2*pi*1e6)
let cjr = real(cj)
echo RESULT cap_f=$&cjr
.endc
.end
