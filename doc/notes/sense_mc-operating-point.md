# sense_mc: latches without a start state and a slow operating point

The sense_mc testbench finds its operating point before the transient. The three output latches and the pulse generator's two latches have no preset, and no input decides them before the clock edge, so each sample's operating point leaves them wherever the Newton path lands. At ss_cold the strobe falls outside the 8 ns window, so the printed error count is read from those undecided latches. Five mismatch seeds at -40 C printed 2, 1, 2, 2 and 3 errors, and one at 125 C printed 0 with no strobe at all. These counts carry no meaning.

The same operating point is slow. Each node named in `.ic` or `.nodeset` costs about 0.7 ms in every iteration, because ngspice scans the whole matrix (about 11,000 equations) for it, and the deck forces 192 latch nodes. Four of five samples at -40 C also failed direct Newton and fell back to gmin stepping, which took 35 to 75 s. A sample at ss_cold took 50 to 90 s whenever that happened, against about 21 s at tt.

The fix is in the bench alone (no circuit changed): one node set in each row latch instead of both, the output and pulse-generator latches preset (search off, flags high), `.nodeset` hints holding the search enable and the dummy line at 0, and `itl1 = 150`. It was tried in scratch runs before it went into the deck. It cut a typical ss_cold sample from about 60 s to 21 s (operating point 45 s to 5.5 s), and 56 of 60 samples (seeds 1 to 20 at -40 C, 125 C and 1.5 V, with itl1 = 300) converged by direct Newton. The nominal run at tt printed the same figures to the last digit (0 errors, 579.931 mV, 5.91052 ns), and five ss_cold seeds with the window stretched to 14 ns moved by at most 0.001 mV and 0.04 ps. Four samples at 1.5 V still fell back to gmin stepping and reached the same solution. Even so a sample takes about 21 s, because parsing and expanding the kit's models costs 8 to 11 s of it. The deck has since been cut to about 920 devices, and a sample alone takes about 8 s (sense_mc: the cut deck).

The transient's step control fails a halving check of its own. Halving the deck's 0.1 ns bound moves the strobe time by 23 ps and the separation by 9 mV at tt, so the figures carry tens of picoseconds and millivolts of numerical error. This is listed in signoff/pending.
