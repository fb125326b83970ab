# pfet_01v8_hvt of L = 0.5 um fails its model check at ss, -40 C

hp_analog at the ss process and -40 C stopped with a fatal BSIM parameter check (Pclm < 0) on xpub, the pfet_01v8_hvt of the power-up inverter, drawn W = 0.42 um, L = 0.5 um. The bin of the kit's model that covers that size gives a negative Pclm at that temperature.

Both hvt devices of the power-up inverters now use L = 0.35 um, the size that aon_ctrl already uses at every corner.
