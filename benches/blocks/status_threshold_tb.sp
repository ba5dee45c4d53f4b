* Status dummy block bench: the VREF at which it turns from a match (DONE low) to a miss (DONE high)
* VREF is stepped by 2 mV from 0 V to 0.1 V, the bottom of its range; one search at each step.
* At the step nearest its threshold the dummy may stay undecided through the search, as any comparator
* at its trip point; one such step is allowed, and DONE stays low there, so the search is flagged.
.include spice/sense_status.spice

VDD vdd 0 {vdd}
VREF vref 0 0
* one search: ARM high from 10 ns, SAE 4 ns later as a slow trip gives it, both low again at 20 ns
VARM arm 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0)
VSAE sae 0 pwl(0 0 14n 0 14.1n {vdd} 20.4n {vdd} 20.5n 0)
XS vref sae arm decided done vdd 0 sense_status
.tran 0.01n 21n

.control
let threshold = -1
let undecided = 0
let turned_back = 0
let v = 0
while v le 0.1001
  alter vref dc=v
  run
  let half = v(vdd)[0] / 2
  meas tran done_v find v(done) at=19.9n
  meas tran decided_v find v(decided) at=19.9n
  if decided_v < half
    let undecided = undecided + 1
  end
  if done_v > half & threshold < 0
    let threshold = v
  end
  if done_v < half & threshold ge 0
    let turned_back = turned_back + 1
  end
  let v = v + 0.002
end
echo "status_threshold_v = $&threshold"
echo "undecided_steps = $&undecided"
if threshold le 0 | undecided > 1 | turned_back > 0
  echo "Error: the status decided a miss at 0 V or none by 0.1 V, left steps undecided, or turned back"
  quit 1
end
quit 0
.endc
.end
