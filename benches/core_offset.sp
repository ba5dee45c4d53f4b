* Sense latch offset of one row of the drawn core against VREF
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
* One row is bisected at a time. The other sits 100 mV under the reference, as a single miss does, so
* its own decision never lands near the bisected one's.
.param row=0 held=-0.1
VBASE ml_base 0 {vref_level}
VBISECT bisect 0 0
BSTEP0 ml_step0 ml_base V = (1 - {row}) * v(bisect) + {row} * {held}
BSTEP1 ml_step1 ml_base V = {row} * v(bisect) + (1 - {row}) * {held}
RML0 ml_step0 ml0 6k
XCELL0 ml0 0 sky130_fd_pr__cap_mim_m3_1 w=4.12 l=4.12
CWIRE0 ml0 0 {14f*wire}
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

* the bisected row's flag, an ideal probe of the bench
BFLAG flag 0 V = (1 - {row}) * v(match0) + {row} * v(match1)

.control
* Only alter and tran step the input: a reset would draw the kit's mismatch terms again, so every
* step would see a different latch. A step that lands within tens of uV of the flip point can take
* several ns to reach a rail at ss_cold, so each run lasts 10.5 ns past the sense edge.
set num_threads=1
save v(vdd) v(flag)
let low = -0.1
let high = 0.1

* ends of the range
alter vbisect dc = low
tran 20p 12n
let level = v(flag)[length(v(flag)) - 1] / v(vdd)[0]
set flag_low = "$&level"
setplot const
destroy all
alter vbisect dc = high
tran 20p 12n
let level = v(flag)[length(v(flag)) - 1] / v(vdd)[0]
set flag_high = "$&level"
setplot const
destroy all

let flag_low = $flag_low
let flag_high = $flag_high
if ((flag_low gt 0.2) & (flag_low lt 0.8)) | ((flag_high gt 0.2) & (flag_high lt 0.8))
  echo "Error: MATCH did not reach a rail at an end of the search range"
  quit 1
end
if (flag_low gt 0.5) | (flag_high lt 0.5)
  echo "Error: the ends of the search range do not give a miss below and a match above"
  quit 1
end

* bisection
* A step whose output stays between the rails landed within a few uV of the flip point, where the
* latch hangs for longer than the run. That point is then the answer, but only once the interval is
* narrower than 0.5 mV: further out the latch must decide, so a missed rail there means a broken bench.
let settled = 0
repeat 11
  if settled = 0
    let middle = (low + high) / 2
    alter vbisect dc = middle
    tran 20p 12n
    let level = v(flag)[length(v(flag)) - 1] / v(vdd)[0]
    set flag_middle = "$&level"
    setplot const
    destroy all
    let flag_middle = $flag_middle
    if (flag_middle gt 0.2) & (flag_middle lt 0.8)
      if (high - low) gt 0.0005
        echo "Error: MATCH did not reach a rail with ML $&middle V from the reference"
        quit 1
      end
      let low = middle
      let high = middle
      let settled = 1
    else
      if flag_middle gt 0.5
        let high = middle
      else
        let low = middle
      end
    end
  end
end
let flip = (low + high) / 2

* monotonic in the input
* Steps of 1.5 and 5 mV either side of the flip point must decide a miss below it and a match above.
* A latch disturbed by its neighbour or by a late decision answers the other way at one of them.
foreach step -0.005 -0.0015 0.0015 0.005
  let point = flip + $step
  alter vbisect dc = point
  tran 20p 12n
  let level = v(flag)[length(v(flag)) - 1] / v(vdd)[0]
  set flag_point = "$&level"
  setplot const
  destroy all
  let flag_point = $flag_point
  let wanted = point gt flip
  if ((flag_point gt 0.2) & (flag_point lt 0.8)) | ((flag_point gt 0.5) ne wanted)
    echo "Error: the decision is not monotonic in the input: $&flag_point of the supply with ML $&point V from the reference, flip point $&flip V"
    quit 1
  end
end

let offset_mv = 1000 * flip
echo "offset_mv = $&offset_mv"
quit 0
.endc
.end
