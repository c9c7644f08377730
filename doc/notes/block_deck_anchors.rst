Block decks built from the freq deck
====================================

benches/blocks.py builds the oscillator runs of the system, model and
model_sine benches from benches/freq.sp, by replacing lines of it once each.
When the freq deck stopped printing a supply power (commit ee0b9b1), its
wrdata and save lines lost the supply current, and blocks.freq_text no
longer found the lines it replaces. The clean-clone sign-off run of commit
a287e6c then failed every row of those three benches at every corner, and
the planted current-limit fault, whose row failed without it too, could
catch nothing. The unit tests had passed, because none of them built a
block deck from the deck as it stands.

blocks.freq_text now replaces the lines without the supply column, and
tests/test_blocks.py builds the block deck from benches/freq.sp and checks
its gauge, wrdata and probe lines, so a change of either file fails the
tests before the sign-off runs. The clean-clone run of commit 4913afd ended
with SIGNOFF PASS and the figures of the run of 369765b.
