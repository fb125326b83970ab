# Watchdog cut off a valid count near full scale

A watchdog of 4096 cycles from MEASURE entry stored 4095 with overflow set for a valid count of 4094.6, whenever the first ctrl falling edge came just before MEASURE entry. The counter then waits almost one full period (512 cycles at full scale) for its first edge, so the last edge arrives about 4610 cycles after entry.

We set the watchdog to 5120 cycles, which is 4095 counts plus one full period at the slowest valid oscillator, with margin. A dead oscillator still stores 4095 with overflow set, 160 us after MEASURE entry.

The fault was shown by hp_logic_tb (case "late first edge", leads of 0, 3, 4 and 5 cycles) with the watchdog parameter set to 4096. With 5120 every case passes.
