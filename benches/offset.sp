* Sense latch input-referred offset, match line driven by a single-miss row
.include spice/cam_cell.spice
.include spice/cam_row.spice
.include spice/sense_latch.spice

.param vref_level=0.2
* test hook: an offset in series with the match-line drive moves the flip point by +inserted
.param inserted=0

* supply
VDD vdd 0 {vdd}

* sense reference through its pin resistance, on-chip decoupling
VREF vref_source 0 {vref_level}
RREF vref_source vref 1k
XCREF vref 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* match line: one row of 16 cells with its wire, a single miss at bit 15 (the far end)
* The whole row sits on the step source (the reference plus the bisection step) instead of ground,
* with its supply, search lines and bit lines shifted with it, so every device of the row keeps the
* bias it has in the array while the one conducting compare stack holds ML at the step. The kick of
* the latch then decays through the row's own stack into the row's own cells and wire.
VBASE ml_base 0 {vref_level}
VSTEP ml_step ml_base 0
VINSERT ml_step row_vss {inserted}
VROW row_vdd row_vss {vdd}
* key 0xFFFF: every SL high, every SLB low; bit lines hold the stored data, word line off
XROW row_vdd row_vdd row_vdd row_vdd row_vdd row_vdd row_vdd row_vdd row_vdd row_vdd row_vdd row_vdd row_vdd row_vdd row_vdd row_vdd
+ row_vdd row_vdd row_vdd row_vdd row_vdd row_vdd row_vdd row_vdd row_vdd row_vdd row_vdd row_vdd row_vdd row_vdd row_vdd row_vss
+ row_vdd row_vdd row_vdd row_vdd row_vdd row_vdd row_vdd row_vdd row_vdd row_vdd row_vdd row_vdd row_vdd row_vdd row_vdd row_vdd
+ row_vss row_vss row_vss row_vss row_vss row_vss row_vss row_vss row_vss row_vss row_vss row_vss row_vss row_vss row_vss row_vss
+ row_vss ml row_vdd row_vss cam_row
* the route into the latch, as rows 2 to 15 carry it in the macro
CROUTE ml row_vss {11f*wire}
* stored word 0x7FFF: bits 0 to 14 match, bit 15 holds 0, so its stack of SL15 and DB15 conducts
.ic v(xrow.xc0.d)={vref_level+vdd} v(xrow.xc0.db)={vref_level} v(xrow.xc1.d)={vref_level+vdd} v(xrow.xc1.db)={vref_level} v(xrow.xc2.d)={vref_level+vdd} v(xrow.xc2.db)={vref_level}
.ic v(xrow.xc3.d)={vref_level+vdd} v(xrow.xc3.db)={vref_level} v(xrow.xc4.d)={vref_level+vdd} v(xrow.xc4.db)={vref_level} v(xrow.xc5.d)={vref_level+vdd} v(xrow.xc5.db)={vref_level}
.ic v(xrow.xc6.d)={vref_level+vdd} v(xrow.xc6.db)={vref_level} v(xrow.xc7.d)={vref_level+vdd} v(xrow.xc7.db)={vref_level} v(xrow.xc8.d)={vref_level+vdd} v(xrow.xc8.db)={vref_level}
.ic v(xrow.xc9.d)={vref_level+vdd} v(xrow.xc9.db)={vref_level} v(xrow.xc10.d)={vref_level+vdd} v(xrow.xc10.db)={vref_level} v(xrow.xc11.d)={vref_level+vdd} v(xrow.xc11.db)={vref_level}
.ic v(xrow.xc12.d)={vref_level+vdd} v(xrow.xc12.db)={vref_level} v(xrow.xc13.d)={vref_level+vdd} v(xrow.xc13.db)={vref_level} v(xrow.xc14.d)={vref_level+vdd} v(xrow.xc14.db)={vref_level}
.ic v(xrow.xc15.d)={vref_level} v(xrow.xc15.db)={vref_level+vdd}

* arm, then sense
* The match line starts at ground and settles through its stack, about 0.5 ns a time constant, so
* the sense waits 3.5 ns. At 1.5 ns an inserted +15 mV read back as +12 mV.
VARM arm_source 0 pwl(0 0 2.5n 0 2.6n {vdd})
RARM arm_source arm 500
VSAE sae_source 0 pwl(0 0 3.5n 0 3.6n {vdd})
RSAE sae_source sae 500

XDUT ml vref sae arm match vdd 0 sense_latch
CMATCH match 0 {10f*wire}

.control
* Only alter and tran step the input: a reset would draw the kit's mismatch terms again, so every
* step would see a different latch. A 10 ps time step gives the offset of a 5 ps one within 0.05 mV
* in two thirds of the time, while 20 ps moved it by 0.3 mV.
save v(vdd) v(match)
let low = -0.1
let high = 0.1
let resolved = 0

* ends of the range
alter vstep dc = low
tran 10p 6.5n
let flag = v(match)[length(v(match)) - 1] / v(vdd)[0]
set flag_low = "$&flag"
setplot const
destroy all
alter vstep dc = high
tran 10p 6.5n
let flag = v(match)[length(v(match)) - 1] / v(vdd)[0]
set flag_high = "$&flag"
setplot const
destroy all

let flag_low = $flag_low
let flag_high = $flag_high
let resolved = ((flag_low lt 0.2) | (flag_low gt 0.8)) & ((flag_high lt 0.2) | (flag_high gt 0.8))
if resolved = 0
  echo "Error: MATCH did not reach a rail at an end of the search range"
  quit 1
end
if (flag_low gt 0.5) = (flag_high gt 0.5)
  echo "Error: both ends of the search range give the same decision"
  quit 1
end
if flag_low gt 0.5
  echo "Error: MATCH is high with ML below the reference"
  quit 1
end

* bisection
* A step counts only when MATCH reached a rail, so a failed run leaves the count short.
let counted = 0
repeat 14
  let middle = (low + high) / 2
  alter vstep dc = middle
  tran 10p 6.5n
  let flag = v(match)[length(v(match)) - 1] / v(vdd)[0]
  set flag_middle = "$&flag"
  setplot const
  destroy all
  let flag_middle = $flag_middle
  let counted = counted + ((flag_middle lt 0.2) | (flag_middle gt 0.8))
  if flag_middle gt 0.5
    let high = middle
  else
    let low = middle
  end
end

if counted lt 14
  echo "Error: MATCH did not reach a rail in every bisection step"
  quit 1
end
let offset_mv = 1000 * (low + high) / 2
echo "offset_mv = $&offset_mv"
quit 0
.endc
.end
