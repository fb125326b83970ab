# Tail current from a single wide device

In the buffers bench at tt, ota_buffer_p drew 0.26 uA and ota_buffer_n 0.73 uA, against 0.51 uA for eight unit copies. Their tails were single devices of W = 16 um (PMOS) and W = 8 um (NMOS) at L = 8 um.

- Cause: W = 16 um falls in another model bin than the W = 2 um unit device, and in weak inversion the bin's threshold step halves the current.
- Fix: every tail is now built from repeated unit instances (W = 1 um NMOS, W = 2 um PMOS, L = 8 um). Both buffers draw 0.50 to 0.51 uA at tt.
