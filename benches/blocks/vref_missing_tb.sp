* Search bench with the sense reference missing: one sense a search and none in restore, the status
* decided each search, and DONE held low so that the controller flags every search as forced
.include benches/macro.inc
.model cam_ctrl_vvp d_cosim simulation="ivlng" delay=0.2n sim_args=["$ROOT/build/rtl/cam_ctrl.vvp"]
.include benches/harness.inc
.include benches/search_stim.inc

.control
save v(xdut.sae_r) v(xdut.decided) v(DONE) v(VDDA)
alter vvref dc=0
set xtrtol=7
run
let half = v(VDDA)[0] / 2

* SAE in the restore phases after the rising edges at 40 to 140 ns, once the reset has settled;
* SAE and DECIDED in the search before each of those edges; DONE from 1.5 ns into that search,
* after its clear, to the end of the restore
let sae_in_restore_v = 0
let sae_lowest_v = v(VDDA)[0]
let decided_lowest_v = v(VDDA)[0]
let done_highest_v = 0
let rise = 40e-9
repeat 6
  let restore = (time ge rise + 1.5e-9) & (time le rise + 9.5e-9)
  let level = vecmax(v(xdut.sae_r) * restore)
  if level > sae_in_restore_v
    let sae_in_restore_v = level
  end
  let search = (time ge rise - 9.5e-9) & (time le rise - 0.1e-9)
  let level = vecmax(v(xdut.sae_r) * search)
  if level < sae_lowest_v
    let sae_lowest_v = level
  end
  let level = vecmax(v(xdut.decided) * search)
  if level < decided_lowest_v
    let decided_lowest_v = level
  end
  let cycle = (time ge rise - 8.5e-9) & (time le rise + 9.5e-9)
  let level = vecmax(v(DONE) * cycle)
  if level > done_highest_v
    let done_highest_v = level
  end
  let rise = rise + 20e-9
end
echo "sae_in_restore_v = $&sae_in_restore_v"
echo "sae_lowest_v = $&sae_lowest_v"
echo "decided_lowest_v = $&decided_lowest_v"
echo "done_highest_v = $&done_highest_v"
if sae_in_restore_v > half | sae_lowest_v < half | decided_lowest_v < half | done_highest_v > half
  echo "Error: the detector pulsed in restore or missed a search, the status never decided, or DONE rose"
  quit 1
end
quit 0
.endc
.end
