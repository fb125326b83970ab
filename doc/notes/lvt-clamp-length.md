# lvt clamp at L = 0.35 um

vb came out at 44 mV at ff_hot (85 C, 80 nA), far below the 0.25 V floor of the buffers and the comparator. The pfet_01v8_lvt threshold rolls off steeply below about 1 um in the kit's model, so at L = 0.35 um the device conducts 80 nA with almost no gate drive.

We lengthened the lvt clamp to W = 0.42, L = 1 um and kept the pfet_01v8 clamp at L = 0.35 um with 20 times the lvt's W/L (W = 2.9 um). vb is now 0.25 V at ff_hot, 85 C, and 0.70 V at ss_cold, -40 C.

Seen in the clamp sizing sweep (ideal PTAT current, tt, ss_cold and ff_hot) and confirmed by the bias testbench at ff_hot, 85 C.

The lvt clamp has since moved to W = 4 um, L = 4 um, which holds vb at 0.27 V at ff_hot, 85 C with the wider pfet_01v8 clamp (doc/notes/transfer-curvature.md).
