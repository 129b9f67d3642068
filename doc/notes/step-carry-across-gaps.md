# Step limit carried across a gap in the code list

Below 100 kHz the sweep deck sizes each code's step limit from the period of the code before, over 2000, which is a 1000th of the period or finer as long as the two codes are adjacent, since adjacent codes differ by at most 2.0. The deck carried the period from whichever code it had run last. `make sweep` on 8 cores gives each run every eighth code, so code 8 took its limit from code 0, 24 times slower, and ran at about an 84th of its period, and `make records` (codes 0, 4, 13, 21 and 31) gave code 4 about a 400th. The sign-off sweep, the fast-corner samples and the model bench run adjacent codes and were not affected.

Fix: the deck carries the period only from the code just below, and runs its coarse run to measure the period wherever the code before was not the last one run. The split sweep at typical then agrees with the sign-off sweep of commit 830769b within 0.035% in frequency (code 4, a 1000th against the 1342nd that the carry gives) and 0.013% in ring energy.
