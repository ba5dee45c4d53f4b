# Model: a search line took back an unknown after its key

## Symptom

The first model run with fitted parameters was refused by the model bench. Its search lines held the
key 0.2 ns after the start of the run, and at 0.3 ns every line turned unknown again.

## Cause

Each line was a nonblocking assignment with an intra-assignment delay, which keeps every value it has
scheduled (a transport delay). At time 0 the line scheduled the still unknown KEY with the design delay
of 0.3 ns, before the plusargs were read. The testbench then set KEY, and the fitted delay of 0.2 ns
brought that value out first, so the older unknown landed last. Any key bit that changes twice within
its line's delay would do the same whenever the later edge has the shorter delay.

## Fix

Each search line is a continuous assignment with its rising and falling delay, `assign #(d_sl,
d_sl_fall)`. Verilog applies such delays inertially, so a new value cancels the one still pending. The
model's known-answer test in tests/test_model_bench.py runs the model from time 0 and reads its lines.
