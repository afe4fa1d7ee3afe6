# Cost of the fine bench

A fine run costs what ngspice spends on simulated time at the 20 ps step cap. In the bench's ring deck, run by hand with one 68 ns search transient at tt_1v80_25 sample 1 (VCTRL 0.824743 V, REF low, schematic), ngspice took 3618 time points, an average step of 18.8 ps, so the cap sets the step almost everywhere. Of its 49.5 s of transient analysis, 37.0 s went into evaluating the devices, 4.9 s into factoring and 2.8 s into solving. Before this change a run held two to four search runs of 68 ns, the injected run of 96 ns and an offset run of 120 ns, and took 224 to 307 CPU-seconds on the samples below.

The bench now saves one or two search runs in most samples and a third of the offset run. Both changes leave the runs that give the figures as they were. The injected run, the window of every run and the step cap are unchanged.

## What changed

The search starts at the middle of the ten mismatch samples of each corner in the CI run on commit 3f347cd (0.8275, 0.928 and 0.8045 V at tt, ss and ff), instead of two fixed guesses 12 mV apart. Its second guess is a Newton step from the first run, on a slope fitted to the same searches (878, 352 and 1061 MHz/V at the first guess, falling by 0.41, 0.84 and 2.6 MHz/V per millivolt). The secant then goes on as before, and a sample is still accepted only when one run puts the replica within 1 ps of 4 ns. The slope changes across the samples by about 1%, so a second guess 100 ps away still misses by about 1 ps now and then. In the eight samples below it landed within 1 ps seven times.

The offset ramp now spans 80 mV either side in 32 clocks, with the same 5 mV a clock and the same levels at the clock edges. Where a sampler does not flip inside it, the bench runs the old 120 mV ramp. The largest offset in the 30 runs of the CI run on commit 3f347cd was 67.6 mV, so the wide ramp should rarely run. All 128 offsets of the eight samples below came out the same as with the old ramp.

## Before and after

Each sample was run with the bench of commit 7d980dc and with this one at the same time, on the same corner header and cell netlist, with other simulations on the machine (load about 10 on 8 cores). The new runs are `signoff sim signoff/ramtof.toml fine --corner CORNER --samples N -j 1`. All are on the schematic. CPU is `bench_cpu_s`. Where the bench refused the sample it prints none, and the ngspice seconds of the run are given in brackets. Changes are new minus old.

| Sample | Search runs, old and new | CPU s, old and new | Change of e_pct (%) | Change of dnl_lsb (LSB) | Largest change of a skew (ps) | Change of pulse_ps (ps) | lock_drift_ps, old and new | replica_period_ps, old and new |
|---|---|---|---|---|---|---|---|---|
| tt_1v80_25 sample 1 | 3, 2 | 278, 212 | -0.0001 | +0.0001 | 0.13 | 0.0 | 0.39, 0.58 | 3999.50, 3999.33 |
| tt_1v80_25 sample 2 | 4, 2 | 267, 205 | -0.0002 | -0.0006 | 0.15 | 0.0 | 0.17, 0.08 | 4000.50, 4000.66 |
| tt_1v80_25 sample 3 | 3, 2 | 240, 193 | -0.0021 | -0.0046 | 0.66 | -0.1 | 0.45, 0.43 | 3999.46, 3997.26 |
| tt_1v80_25 sample 4 | 3, 2 | (235), (181) | +0.0006 | refused | 0.13 | 0.0 | 1.14, 1.24 | 3998.86, 3999.18 |
| ss_1v62_m40 sample 1 | 3, 2 | 255, 162 | -0.0199 | +0.0008 | 0.63 | +0.5 | 0.07, 0.05 | 3999.46, 4000.55 |
| ss_1v62_m40 sample 2 | 4, 2 | 307, 158 | +0.0044 | +0.0046 | 0.60 | -0.2 | 0.28, 0.24 | 4001.15, 4000.38 |
| ff_1v98_105 sample 1 | 3, 2 | 250, (208) | -0.0007 | refused now | 0.02 | 0.0 | 0.91, 1.10 | 4001.97, 4002.51 |
| ff_1v98_105 sample 2 | 3, 3 | (224), 260 | -0.0003 | refused before | 0.43 | 0.0 | 1.54, 0.76 | 3999.04, 3997.99 |

The eight samples took 2056 CPU-seconds before and 1578 after, 23% less. Single samples took 17% to 49% less, except ff_1v98_105 sample 2, whose search took three runs in both benches and which took 16% more, the spread of the loaded machine. In the CI run on commit 3f347cd the 30 fine runs made 97 search runs, and at two runs a sample they would make about 65, so the fine bench should cost about a quarter less in CI. That is short of a 40% cut, for the reasons below.

The figures differ because the search lands at another point inside the 1 ps band. e_pct, dnl_lsb, the skews and pulse_ps stay within 0.01%, 0.005 LSB, 0.7 ps and 0.5 ps, except e_pct at ss_1v62_m40 sample 1, which moved by 0.020% for 0.23 mV of VCTRL. At that corner e moves by about that much between any two points of the band. In the CI run on commit 3f347cd the last two search runs of samples 4 and 6, 1.0 and 0.6 mV apart, gave e 0.019% and 0.016% apart.

The drift is the figure that moves most, and two samples at ff_1v98_105 changed verdict. In sample 2 the main ring slips cycles until late in the injected run. Repeating that run at the old and the new VCTRL, 0.813646 and 0.813644 V, the ring settles onto REF at about 73 ns in the first and 69 ns in the second, and the drift over the last four cycles is 1.54 and 0.76 ps. Whether a sample this close to the 1 ps limit is refused thus depends on where in the band the search ends, in the old bench as well.

## What did not help

The runs in this part are the bench's own decks, run by hand on the schematic with one line changed or one transient lengthened.

The search runs cannot be shorter. In a 200 ns run with REF low at tt_1v80_25 sample 1 and VCTRL 0.824743 V, the replica period rose from 3917 ps in the first cycle to 3988 ps at 41 ns and 4000.8 ps at 65 ns, and then swung between 4001.6 and 4004.3 ps with a 26 ns beat against the main ring. VCTRL stayed within 0.03 mV, so the settling is in the rings and their bias lines, not in the filter. A first run stopped at 48 ns reads the replica 8.9 to 10.0 ps short of the 68 ns run at tt_1v80_25 samples 1 to 4, and the 1.1 ps spread between samples is as large as the 1 ps that the second guess has to meet. Stopped at 40 ns, the spread is 2.7 ps.

The injected run cannot end earlier. In a 160 ns injected run at tt_1v80_25 sample 1 at the found VCTRL, the drift over the four cycles before 88, 92, 96 and 104 ns was 0.79, 0.64, 0.39 and 0.09 ps.

A larger step cap moves the figures. With 25, 30 and 40 ps on every ring run at tt_1v80_25 sample 1, pulse_ps moved by -0.8, -3.6 and +1.5 ps, and the drift went from 0.39 ps to 0.73, 0.24 and 3.18 ps. At 30 ps the skews moved by up to 4.2 ps and dnl_lsb by 0.021 LSB. In the offset run with KLU, a 40 ps cap moved one offset of ss_1v62_m40 sample 1 by a whole 5 mV step, and 50 ps moved one at tt_1v80_25 sample 2 and three at ss_1v62_m40 sample 2.

KLU shortened factoring and solving by 1.6 s, 3% of the transient time of the search run above. It also moved the search of ss_1v62_m40 sample 1 to another point of the band, where e_pct was 0.025% higher, so it is not used.

Even with a search of one run, a sample would keep the 96 ns injected run, one 68 ns search run and the offset run, about 56% of an old sample whose search took three runs. A larger cut needs a shorter injected run or a settled start of the rings, and either changes the drift and the replica period that the bench reports today.
