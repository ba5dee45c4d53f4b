CAM cell write and compare
.include spice/cam_cell.spice
.include spice/bl_driver.spice
.include spice/sl_driver.spice
.include spice/wl_driver.spice

VDD vdd 0 {vdd}

* write data 1, then 0, through the real drivers
VD dsrc 0 pulse(0 {vdd} 1n 0.1n 0.1n 20n 40n)
RD dsrc din 1k
XBLD din bl blb vdd 0 bl_driver
VW wsrc 0 pulse(0 {vdd} 2n 0.1n 0.1n 8n 20n)
RW wsrc win 1k
XWLD win wl vdd 0 wl_driver
* the rest of a column and a row
CBL bl 0 24f
CBLB blb 0 24f
CWL wl 0 40f

* key 1 throughout; ML fed 10 uA through a 66 fF stand-in
VK ksrc 0 {vdd}
RK ksrc kin 1k
XSLD kin sl slb vdd 0 sl_driver
CSL sl 0 30f
CSLB slb 0 30f
IML vdd ml 10u
CML ml 0 60f
XCELL bl blb wl sl slb ml vdd 0 cam_cell
.ic v(xcell.d)=0 v(xcell.db)={vdd}

.tran 20p 40n
.control
run
let half = v(vdd)[0]/2
meas tran d_after_write1 find v(xcell.d) at=11n
meas tran ml_match find v(ml) at=11n
meas tran d_after_write0 find v(xcell.d) at=31n
meas tran ml_miss find v(ml) at=31n
meas tran t_flip trig v(wl) val=half rise=1 targ v(xcell.d) val=half rise=1
let t_flip_ns = t_flip*1e9
echo t_flip_ns = $&t_flip_ns
.endc
.end
