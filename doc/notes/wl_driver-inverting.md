# Word lines held high by an inverting driver

The first search bench run on preloaded cells showed every match line held near 0 V. Every word line
sat at VDD with WE low, so the bit-line drivers kept writing the idle write data into all 16 rows.

**Cause.** The word-line driver had three inverters, so it inverted the controller's word-line output.

**Fix.** Two inverters, the output stage at fanout four from the input stage. The function bench's
writes and the searches of every word after the last write would have caught it too.
