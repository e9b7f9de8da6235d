* ADC sampling front end: 1 pF a side behind a transmission gate

* keep_p and keep_n are the capacitor plates, brought out so that a bench can
* read what the ADC holds. The plates are fixed 1 pF, because the load is the
* system's ADC and not part of the macro. The gate is L = 0.4 um, 6 um NMOS and
* 10 um PMOS, about 2.2 kohm at worst over 0.2 to 0.9 V at ss, 1.08 V and 0 C.
* reset must be pulsed while track is low, so that every conversion sees the
* full load step of a discharged ADC when track rises.

.subckt adc in_p in_n track reset vdd vss keep_p keep_n

* Gate drive
Xtrack1 track_b track vdd vss sg13g2_inv_1
Xtrack2 track_n track_b vdd vss sg13g2_inv_2
Xtrack3 track_p track_n vdd vss sg13g2_inv_2
Xreset1 reset_gate reset vdd vss sg13g2_buf_1

* Sampling gates
Xgate_np in_p track_n keep_p vss sg13_lv_nmos w=6u l=0.4u ng=2
Xgate_pp in_p track_p keep_p vdd sg13_lv_pmos w=10u l=0.4u ng=2
Xgate_nn in_n track_n keep_n vss sg13_lv_nmos w=6u l=0.4u ng=2
Xgate_pn in_n track_p keep_n vdd sg13_lv_pmos w=10u l=0.4u ng=2

* Half-size dummies
* Without them the gate leaves about 10 mV of signal-dependent charge on a
* 400 mV differential sample.
Xdummy_np keep_p track_p keep_p vss sg13_lv_nmos w=3u l=0.4u ng=1
Xdummy_pp keep_p track_n keep_p vdd sg13_lv_pmos w=5u l=0.4u ng=1
Xdummy_nn keep_n track_p keep_n vss sg13_lv_nmos w=3u l=0.4u ng=1
Xdummy_pn keep_n track_n keep_n vdd sg13_lv_pmos w=5u l=0.4u ng=1

* Reset to 0 V
Xreset_p keep_p reset_gate vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xreset_n keep_n reset_gate vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* Sampling capacitors
Chold_p keep_p vss 1p
Chold_n keep_n vss 1p
.ends adc
