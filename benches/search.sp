CAM search bench: delay and match-line margin over three searches on preloaded cells
.include benches/macro.inc
.model cam_ctrl_vvp d_cosim simulation="ivlng" delay=0.2n sim_args=["$ROOT/build/rtl/cam_ctrl.vvp"]
.include benches/harness.inc
.include benches/search_stim.inc

* the detector starts tripped, as a stopped clock leaves it
.ic v(xdut.xcore.xdet.q)=0 v(xdut.xcore.xdet.qb)={vdd}

.control
set wr_singlescale
set wr_vecnames
save v(xdut.sl0) v(xdut.sl1) v(xdut.sl2) v(xdut.sl3) v(xdut.sl4) v(xdut.sl5) v(xdut.sl6) v(xdut.sl7)
+ v(xdut.sl8) v(xdut.sl9) v(xdut.sl10) v(xdut.sl11) v(xdut.sl12) v(xdut.sl13) v(xdut.sl14) v(xdut.sl15)
+ v(xdut.slb0) v(xdut.slb1) v(xdut.slb2) v(xdut.slb3) v(xdut.slb4) v(xdut.slb5) v(xdut.slb6) v(xdut.slb7)
+ v(xdut.slb8) v(xdut.slb9) v(xdut.slb10) v(xdut.slb11) v(xdut.slb12) v(xdut.slb13) v(xdut.slb14) v(xdut.slb15)
+ v(MATCH0) v(MATCH1) v(MATCH2) v(MATCH3) v(MATCH4) v(MATCH5) v(MATCH6) v(MATCH7)
+ v(MATCH8) v(MATCH9) v(MATCH10) v(MATCH11) v(MATCH12) v(MATCH13) v(MATCH14) v(MATCH15)
+ v(xdut.ml0) v(xdut.ml1) v(xdut.ml2) v(xdut.ml3) v(xdut.ml4) v(xdut.ml5) v(xdut.ml6) v(xdut.ml7)
+ v(xdut.ml8) v(xdut.ml9) v(xdut.ml10) v(xdut.ml11) v(xdut.ml12) v(xdut.ml13) v(xdut.ml14) v(xdut.ml15)
+ v(xdut.xcore.xsa0.ref) v(xdut.xcore.xsa1.ref) v(xdut.xsa2.ref) v(xdut.xsa3.ref) v(xdut.xsa4.ref) v(xdut.xsa5.ref) v(xdut.xsa6.ref) v(xdut.xsa7.ref)
+ v(xdut.xsa8.ref) v(xdut.xsa9.ref) v(xdut.xsa10.ref) v(xdut.xsa11.ref) v(xdut.xsa12.ref) v(xdut.xsa13.ref) v(xdut.xsa14.ref) v(xdut.xsa15.ref)
+ v(xdut.sae_r)
* XSPICE parts set trtol to 1, which halves the time step everywhere; the analog circuit needs no such step
set xtrtol=7
run
let sl0 = v(xdut.sl0)
let sl1 = v(xdut.sl1)
let sl2 = v(xdut.sl2)
let sl3 = v(xdut.sl3)
let sl4 = v(xdut.sl4)
let sl5 = v(xdut.sl5)
let sl6 = v(xdut.sl6)
let sl7 = v(xdut.sl7)
let sl8 = v(xdut.sl8)
let sl9 = v(xdut.sl9)
let sl10 = v(xdut.sl10)
let sl11 = v(xdut.sl11)
let sl12 = v(xdut.sl12)
let sl13 = v(xdut.sl13)
let sl14 = v(xdut.sl14)
let sl15 = v(xdut.sl15)
let slb0 = v(xdut.slb0)
let slb1 = v(xdut.slb1)
let slb2 = v(xdut.slb2)
let slb3 = v(xdut.slb3)
let slb4 = v(xdut.slb4)
let slb5 = v(xdut.slb5)
let slb6 = v(xdut.slb6)
let slb7 = v(xdut.slb7)
let slb8 = v(xdut.slb8)
let slb9 = v(xdut.slb9)
let slb10 = v(xdut.slb10)
let slb11 = v(xdut.slb11)
let slb12 = v(xdut.slb12)
let slb13 = v(xdut.slb13)
let slb14 = v(xdut.slb14)
let slb15 = v(xdut.slb15)
let match0 = v(MATCH0)
let match1 = v(MATCH1)
let match2 = v(MATCH2)
let match3 = v(MATCH3)
let match4 = v(MATCH4)
let match5 = v(MATCH5)
let match6 = v(MATCH6)
let match7 = v(MATCH7)
let match8 = v(MATCH8)
let match9 = v(MATCH9)
let match10 = v(MATCH10)
let match11 = v(MATCH11)
let match12 = v(MATCH12)
let match13 = v(MATCH13)
let match14 = v(MATCH14)
let match15 = v(MATCH15)
let ml0 = v(xdut.ml0)
let ml1 = v(xdut.ml1)
let ml2 = v(xdut.ml2)
let ml3 = v(xdut.ml3)
let ml4 = v(xdut.ml4)
let ml5 = v(xdut.ml5)
let ml6 = v(xdut.ml6)
let ml7 = v(xdut.ml7)
let ml8 = v(xdut.ml8)
let ml9 = v(xdut.ml9)
let ml10 = v(xdut.ml10)
let ml11 = v(xdut.ml11)
let ml12 = v(xdut.ml12)
let ml13 = v(xdut.ml13)
let ml14 = v(xdut.ml14)
let ml15 = v(xdut.ml15)
let ref0 = v(xdut.xcore.xsa0.ref)
let ref1 = v(xdut.xcore.xsa1.ref)
let ref2 = v(xdut.xsa2.ref)
let ref3 = v(xdut.xsa3.ref)
let ref4 = v(xdut.xsa4.ref)
let ref5 = v(xdut.xsa5.ref)
let ref6 = v(xdut.xsa6.ref)
let ref7 = v(xdut.xsa7.ref)
let ref8 = v(xdut.xsa8.ref)
let ref9 = v(xdut.xsa9.ref)
let ref10 = v(xdut.xsa10.ref)
let ref11 = v(xdut.xsa11.ref)
let ref12 = v(xdut.xsa12.ref)
let ref13 = v(xdut.xsa13.ref)
let ref14 = v(xdut.xsa14.ref)
let ref15 = v(xdut.xsa15.ref)
let sae = v(xdut.sae_r)
wrdata search.dat sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 match0 match1 match2 match3 match4 match5 match6 match7 match8 match9 match10 match11 match12 match13 match14 match15 ml0 ml1 ml2 ml3 ml4 ml5 ml6 ml7 ml8 ml9 ml10 ml11 ml12 ml13 ml14 ml15 ref0 ref1 ref2 ref3 ref4 ref5 ref6 ref7 ref8 ref9 ref10 ref11 ref12 ref13 ref14 ref15 sae
.endc
.end
