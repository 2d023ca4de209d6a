* operating-point start of the enabled benches, included after their own nodeset
* of vout, fb and n1

* the bias mirror, en and the decoder's outputs are set, so that newton converges
* directly at every corner instead of through gmin stepping. a direct solution
* meets only the default reltol, which moved the phase margin by up to 0.07 deg,
* so the op is solved to 1e-5. ac runs are linear, so only the op sees it
.nodeset v(dref)={vdd-0.72} v(nib)=0.44 v(ibias)=0.44 v(en)={vdd}
+ v(xdut.foot)={vdd*min(1, code)} v(xdut.park)=0
+ v(xdut.sel_n1)={vdd*min(1, abs(code - 1))} v(xdut.sel_n2)={vdd*min(1, abs(code - 2))} v(xdut.sel_n3)={vdd*min(1, abs(code - 3))} v(xdut.sel_n4)={vdd*min(1, abs(code - 4))}
+ v(xdut.sel_n5)={vdd*min(1, abs(code - 5))} v(xdut.sel_n6)={vdd*min(1, abs(code - 6))} v(xdut.sel_n7)={vdd*min(1, abs(code - 7))}
.option reltol=1e-5
