* rppd resistance at the hand-sized length, 27 C.
.lib cornerRES.lib res_typ
XR a 0 0 rppd w=@W@u l=@LEN@u
Va a 0 0.1
.control
op
let r = -0.1/i(Va)
echo RESULT r=$&r
.endc
.end
