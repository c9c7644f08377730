Comparator and latch delay of the extracted core
================================================

On the extracted core the comparator, latch and switch delay t_d of
benches/core.sp is 2.61 ns at tt and 3.63 ns at ss_cold, against 1.55 ns at
tt on the schematic (comparator loads in nfet_01v8_lvt). The row core_delay
allows 3.0 ns. Every device is drawn at its schematic size, so the increase is
the wiring on the delay path.

The sensitive nets were found by running an earlier extraction (t_d of
2.63 ns at tt) with chosen wiring capacitors left out. Without the
capacitors of the comparator's first-stage output o1 the delay fell by
0.48 ns, without those of trip_a and trip_b by 0.40 ns, and without those of
the latch and switch gate nets by 0.62 ns. Each of these nets carries 15 to 30 fF of wiring, mostly the met1
stubs and met2 tracks of the channel routing and their coupling to the
neighbouring nets, where the schematic loads were 2 to 5 fF.

The layout now keeps each comparator in rows of its own, places the latch
between the switches and the comparators, and takes the delay-path nets to
the tracks nearest their rows. This brought t_d at tt from 2.81 ns to
2.61 ns. Meeting 3.0 ns at ss_cold needs the latch and the comparator output
stage wired locally in li and met1, without channel tracks.
