hp: high-pass corner at every code, and at code 0 with both gain pins left open
.include hp.inc

* OPERATING POINT GUESS
* Every node starts at this circuit's operating point at typ (hp_guess.inc, from make guess), so
* Newton converges in a few iterations and gmin stepping runs only where the guess is too far off
* (slow_cold). KLU applies the guesses in a fifth of the Sparse solver's time.
.include hp_guess.inc
.options klu noopiter=0

.control
save o0p o0n o1p o1n o2p o2n o3p o3n o4p o4n
ac dec 40 1 10k
let m0 = mag(v(o0p) - v(o0n))
let m1 = mag(v(o1p) - v(o1n))
let m2 = mag(v(o2p) - v(o2n))
let m3 = mag(v(o3p) - v(o3n))
let mopen = mag(v(o4p) - v(o4n))
set wr_singlescale
set wr_vecnames
wrdata hp.dat m0 m1 m2 m3 mopen
.endc
.end
