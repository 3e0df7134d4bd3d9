# thr bench

## 1. Bracket check that never fired

The thr bench fails when its bisection never crosses the threshold, so that a threshold outside the bracket of 95 to 145 uA cannot pass as a figure at a bracket end. The first version compared the string variable that holds the lower end with the number 95e-6 written in the deck, and ngspice never found them equal. The stand-in test of tests/test_thr_search.py with a decision of the wrong sign showed it: the search closed on 95.01 uA and printed it. The check now compares the ends with copies of their starting strings, which ngspice matches, and the test passes with the wrong sign failing the bench.
