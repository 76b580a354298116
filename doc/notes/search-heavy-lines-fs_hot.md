# Search: heavy matched lines missed at fs_hot (open)

In the CI run of this release, the search bench at fs_hot (fast pfet, slow nfet, 1.98 V, 125 C) read 15 flags wrong. Every heavy word (no X) that matched was read as a miss: word 0 in search 0, words 0 to 12 under the fully masked key, word 12 in search 2. The light words 13, 14 and 15 read correctly in every search, and all misses read correctly.

sense_iv at fs_hot gives the lowest negative conductance of the five corners (44 uS against 52 uS at tt) and a pole ratio of 1.19, so a heavy line of about 54 fF grows with a time constant near 1.2 ns. The strobe comes from two current-starved stages biased by VBSN, which is set by the beta multiplier's current, not by the line's time constant, and at the fast corners the digital part of the delay shrinks too. The likely cause is a strobe that arrives before a heavy line crosses the threshold; no run that saves the line and the strobe at fs_hot has been made yet. At ss_cold the same chain makes the strobe late (search time 7.15 ns). A strobe timed from a replica matched line is the planned fix.
