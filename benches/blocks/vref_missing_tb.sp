* Search bench with the sense reference missing: one sense and one status edge a search, none in restore
.include benches/macro.inc
.model cam_ctrl_vvp d_cosim simulation="ivlng" delay=0.2n sim_args=["$ROOT/build/rtl/cam_ctrl.vvp"]
.include benches/harness.inc
.include benches/search_stim.inc

.control
save v(xdut.sae_r) v(DONE) v(VDDA)
alter vvref dc=0
set xtrtol=7
run
let half = v(VDDA)[0] / 2

* SAE in the restore phases after the rising edges at 40 to 140 ns, once the reset has settled,
* and DONE in the search before each of those edges
let sae_in_restore_v = 0
let done_lowest_v = v(VDDA)[0]
let rise = 40e-9
repeat 6
  let restore = (time ge rise + 1.5e-9) & (time le rise + 9.5e-9)
  let level = vecmax(v(xdut.sae_r) * restore)
  if level > sae_in_restore_v
    let sae_in_restore_v = level
  end
  let search = (time ge rise - 9.5e-9) & (time le rise - 0.1e-9)
  let settled = vecmax(v(DONE) * search)
  if settled < done_lowest_v
    let done_lowest_v = settled
  end
  let rise = rise + 20e-9
end
echo "sae_in_restore_v = $&sae_in_restore_v"
echo "done_lowest_v = $&done_lowest_v"
if sae_in_restore_v > half | done_lowest_v < half
  echo "Error: the detector pulsed in restore or a search never marked its flags latched"
  quit 1
end
quit 0
.endc
.end
