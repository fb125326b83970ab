# Comparator systematic offset

The first comparator had a single high-impedance output node x driving the output inverter. The comparator_ramp bench at tt showed the chg edge at inn = inp + 12 mV at the va level and + 22 mV at the vb level, both directions, so the delay was 164 ns one way and -143 ns the other.

- Cause: at balance x sits at po (vdd minus one PMOS V_SG, about 1.3 V), while the inverter trips near vdd/2. With a gain of about 25 at x that is 20 mV at the input.
- Fix: a second stage (xs2_p, xs2_n) that copies out_pu and out_na, so it trips exactly where x crosses po. The static offset fell to 0.2 to 0.4 mV in a DC sweep at tt.
