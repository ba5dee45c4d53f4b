# Sign-off: a fault check alone runs the whole spec group

## Symptom

`signoff run signoff/cam.toml --only faults`, run to check a new controller fault, had ngspice running
the offset bench's samples within 20 s. We stopped it there.

## Cause

A fault must turn a passing item into a failing one, so signoff first runs the clean project. With
`--only faults` it starts a nested run of the whole spec group for that, every row at every corner on the
extracted core, which is the macro's full configuration and needs the drawn core.

## Workaround

To check one fault while working, we run signoff with `--only faults` on a scratch configuration under
build/, never committed, that includes signoff/cam.limits.toml and holds only the bench and the
[[fault]] entry concerned. For the controller fault the whole run took about 20 s. The full fault check
stays with the whole configuration in `make check`.
