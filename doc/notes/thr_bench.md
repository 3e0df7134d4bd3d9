# thr bench

## 1. Bracket check that never fired

The thr bench fails when its bisection never crosses the threshold, so that a threshold outside the bracket of 95 to 145 uA cannot pass as a figure at a bracket end. The first version compared the string variable that holds the lower end with the number 95e-6 written in the deck, and ngspice never found them equal. The stand-in test of tests/test_thr_search.py with a decision of the wrong sign showed it: the search closed on 95.01 uA and printed it. The check now compares the ends with copies of their starting strings, which ngspice matches, and the test passes with the wrong sign failing the bench.

## 2. Bracket, steps and loads

The bracket now runs from 20% below to 20% above the reference and closes in 9 steps to 0.08% of it (0.09 uA at 120 uA), against 11 steps of 0.024 uA before. Each step reads its two decisions 1.75 ns after the strobes, as the mon bench does, so the transient stops at 10.6 ns instead of 12 ns. The rounding of 0.09 uA adds about 0.03 uA rms to a threshold sigma near 3 uA.

The reference is the deck parameter iref (120 uA by default), and both the IREF source and the bracket follow it, so `--at iref=60u,240u` gives the spread at the ends of the reference span. The stand-in test runs the bracket at 60 uA and 240 uA as well.

STB carries the 10 fF wire estimate of the top level and DEC its 15 fF, as in spice/rodapc.sp. Before, STB carried the latch alone and DEC 5 fF.

A first version of the moved bracket read the reference as `{iref}` inside the control section, where ngspice does not substitute parameters, and every sample failed with "low equals what?". The reference now reaches the control section through `.csparam`.

On a machine shared with other runs, `signoff sim signoff/rodapc.toml thr --corner tt --samples 30 -j 1` took 20.9 minutes of CPU, about 42 s a sample, against 27.0 minutes for the first bench with `-j 4`.
