* Rail-clamp current density: HV NMOS with gate and drain at the rail voltage (saturation).
.lib cornerMOShv.lib mos_tt
XM d d 0 0 sg13_hv_nmos w=100u l=@L@ ng=10
Vd d 0 @V@
.control
op
let ipm = -i(Vd)/100e-6
echo RESULT clamp_current_per_m=$&ipm
.endc
.end
