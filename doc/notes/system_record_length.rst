System record one period short
==============================

After the reset-release fix the system bench at ss_hot latched 19 results
and stopped with "19 results latched, 20 needed". Reset is now released
with act_clk high, and the controller acts only on the next true rise, so
the first result comes about 6 us after enable (5.9 us at tt) where the
record allowed for about 3.5 us. At tt the twentieth result fell 70 ns
before the end of the record.

The record now allows 5.5 us from enable to the first result, two periods
more, at about 8 % more simulation time.
