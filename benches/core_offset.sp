* Sense latch offset of rows 0 and 1 in the drawn core against VREF
.include spice/ctl_driver.spice

.param vref_level=0.2

* supply
VDD vdd 0 {vdd}

* sense reference through its pin resistance, on-chip decoupling and the line past rows 2 to 15
VREF vref_source 0 {vref_level}
RREF vref_source vref 1k
XCREF vref 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31
CWVREF vref 0 {10.9f*wire}

* bias current, sunk into the core by a bench mirror with finite compliance
VBIASSUP biassup 0 {vdd}
IBIASREF biasref 0 10u
XBIASDIODE biasref biasref biassup biassup sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBIASOUT ibias biasref biassup biassup sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
CIBIAS ibias 0 0.5p

* CLK held high keeps the trip latch reset and the bias on, as before a trip; DONE held high
VCLK clk_source 0 {vdd}
RCLK clk_source clk 500
VDONE done_source 0 {vdd}
RDONE done_source done 500

* sources off and discharge off, so each match line settles on its bench source
VCHGB chgb_source 0 {vdd}
RCHGB chgb_source chgb_r 500
CWCHGB chgb_r 0 {10.9f*wire}
VMLRST mlrst_source 0 0
RMLRST mlrst_source mlrst_r 500
CWMLRST mlrst_r 0 {10.9f*wire}

* replica line discharged through one stack, with two rows' cells and wire
RRML rml 0 6k
XRMLCELL rml 0 sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
CRMLWIRE rml 0 {28f*wire}

* bias lines past rows 2 to 15, about 0.2 pF of gates each
CVBP vbp 0 {0.2p + 10.9f*wire}
CVBC vbc 0 {0.2p + 10.9f*wire}

* match lines held at the reference plus a step, through one conducting compare stack
* The 6 kohm source lets the kick decay as it does on a missing row. The capacitor stands for the
* 16 cells (36 fF in an AC run of a real row at tt), the wire for their 80 um of metal.
VBASE ml_base 0 {vref_level}
VSTEP0 ml_step0 ml_base 0
RML0 ml_step0 ml0 6k
XCELL0 ml0 0 sky130_fd_pr__cap_mim_m3_1 w=4.12 l=4.12
CWIRE0 ml0 0 {14f*wire}
VSTEP1 ml_step1 ml_base 0
RML1 ml_step1 ml1 6k
XCELL1 ml1 0 sky130_fd_pr__cap_mim_m3_1 w=4.12 l=4.12
CWIRE1 ml1 0 {14f*wire}

* arm, then sense, on the control lines that run across the rows
VARM arm_source 0 pwl(0 0 0.5n 0 0.6n {vdd})
RARM arm_source arm_r 500
CWARM arm_r 0 {10.9f*wire}
VSAE sae_source 0 pwl(0 0 1.5n 0 1.6n {vdd})
RSAE sae_source sae_r 500
CWSAE sae_r 0 {10.9f*wire}

XDUT ibias vref clk done rml sae chgb mlrst arm sae_r chgb_r mlrst_r arm_r vbp vbc ml0 ml1 match0 match1 vdd 0 cam_core

* the detector's outputs drive the control-line buffers
XSAED sae sae_buffered vdd 0 ctl_driver
XCHGD chgb chgb_buffered vdd 0 ctl_driver
XRSTD mlrst mlrst_buffered vdd 0 ctl_driver
XARMD arm arm_buffered vdd 0 ctl_driver
CMATCH0 match0 0 {10f*wire}
CMATCH1 match1 0 {10f*wire}

.control
* Only alter and tran step the inputs: a reset would draw the kit's mismatch terms again, so
* every step would see a different latch. Both rows are bisected in the same runs.
* Each run lasts 10.5 ns past the sense edge, since a step that lands within tens of uV of the
* flip point takes several ns to reach a rail at ss_cold. A 20 ps time step moves the offset by
* 0.2 mV at most from a 5 ps one and takes a third of the time.
set num_threads=1
save v(vdd) v(match0) v(match1)
* The range takes in the systematic offset that the extracted wiring adds.
let low0 = -0.15
let high0 = 0.15
let low1 = -0.15
let high1 = 0.15

* ends of the range
alter vstep0 dc = low0
alter vstep1 dc = low1
tran 20p 12n
let flag = v(match0)[length(v(match0)) - 1] / v(vdd)[0]
set flag0_low = "$&flag"
let flag = v(match1)[length(v(match1)) - 1] / v(vdd)[0]
set flag1_low = "$&flag"
setplot const
destroy all
alter vstep0 dc = high0
alter vstep1 dc = high1
tran 20p 12n
let flag = v(match0)[length(v(match0)) - 1] / v(vdd)[0]
set flag0_high = "$&flag"
let flag = v(match1)[length(v(match1)) - 1] / v(vdd)[0]
set flag1_high = "$&flag"
setplot const
destroy all

let flag0_low = $flag0_low
let flag0_high = $flag0_high
let flag1_low = $flag1_low
let flag1_high = $flag1_high
let railed = ((flag0_low lt 0.2) | (flag0_low gt 0.8)) & ((flag0_high lt 0.2) | (flag0_high gt 0.8))
let railed = railed & ((flag1_low lt 0.2) | (flag1_low gt 0.8)) & ((flag1_high lt 0.2) | (flag1_high gt 0.8))
if railed = 0
  echo "Error: a MATCH output did not reach a rail at an end of the search range"
  quit 1
end
if ((flag0_low gt 0.5) = (flag0_high gt 0.5)) | ((flag1_low gt 0.5) = (flag1_high gt 0.5))
  echo "Error: both ends of the search range give the same decision"
  quit 1
end
if (flag0_low gt 0.5) | (flag1_low gt 0.5)
  echo "Error: MATCH is high with ML below the reference"
  quit 1
end

* bisection
* A step whose output stays between the rails landed within a few uV of the flip point, where
* the latch hangs for longer than the run. That point is then the answer, but only once the
* interval is narrower than 0.5 mV: further out the latch must decide, so a missed rail there
* means the bench is broken.
let settled0 = 0
let settled1 = 0
repeat 12
  let middle0 = (low0 + high0) / 2
  let middle1 = (low1 + high1) / 2
  alter vstep0 dc = middle0
  alter vstep1 dc = middle1
  tran 20p 12n
  let flag = v(match0)[length(v(match0)) - 1] / v(vdd)[0]
  set flag0_middle = "$&flag"
  let flag = v(match1)[length(v(match1)) - 1] / v(vdd)[0]
  set flag1_middle = "$&flag"
  setplot const
  destroy all
  let flag0_middle = $flag0_middle
  let flag1_middle = $flag1_middle
  let railed0 = (flag0_middle lt 0.2) | (flag0_middle gt 0.8)
  let railed1 = (flag1_middle lt 0.2) | (flag1_middle gt 0.8)
  if (settled0 = 0) & (railed0 = 0)
    if (high0 - low0) gt 0.0005
      echo "Error: MATCH0 did not reach a rail with ML0 $&middle0 V from the reference"
      quit 1
    end
    let low0 = middle0
    let high0 = middle0
    let settled0 = 1
  end
  if (settled1 = 0) & (railed1 = 0)
    if (high1 - low1) gt 0.0005
      echo "Error: MATCH1 did not reach a rail with ML1 $&middle1 V from the reference"
      quit 1
    end
    let low1 = middle1
    let high1 = middle1
    let settled1 = 1
  end
  if settled0 = 0
    if flag0_middle gt 0.5
      let high0 = middle0
    else
      let low0 = middle0
    end
  end
  if settled1 = 0
    if flag1_middle gt 0.5
      let high1 = middle1
    else
      let low1 = middle1
    end
  end
end

let offset_mv = 1000 * (low0 + high0) / 2
let offset1_mv = 1000 * (low1 + high1) / 2
echo "offset_mv = $&offset_mv"
echo "offset1_mv = $&offset1_mv"
quit 0
.endc
.end
