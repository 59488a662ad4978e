* Delta-VBE of a 1:N npn13G2 pair (N unit devices in parallel), diode-connected, equal forced currents.
.lib cornerHBT.lib hbt_typ
I1 0 b1 dc @I@
I2 0 b2 dc @I@
XQ1 b1 b1 0 0 npn13G2 Nx=1
XQ2 b2 b2 0 0 npn13G2 Nx=1 m=@N@
.control
foreach t -40 27 125
  set temp = $t
  op
  let d = v(b1) - v(b2)
  let vb = v(b1)
  echo RESULT dvbe_T$t=$&d
  echo RESULT vbe_T$t=$&vb
end
.endc
.end
