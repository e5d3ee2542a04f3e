.subckt loop_filter vctrl hold vss

* ZERO
xr vctrl vz vss rppd w=2u l=67.8u b=0              ; 8.8 kOhm, wide for flicker noise and matching
xcz1 vz vss cap_cmim w=61.6u l=61.6u              ; 4 x 5.7 pF = 22.8 pF
xcz2 vz vss cap_cmim w=61.6u l=61.6u              ; quarter of Cz
xcz3 vz vss cap_cmim w=61.6u l=61.6u              ; quarter of Cz
xcz4 vz vss cap_cmim w=61.6u l=61.6u              ; quarter of Cz

* HOLD BYPASS
* Under hold the pump's clamp sets vctrl, and Cz would charge through R as well as through
* the clamp's 4 kOhm. The switch shorts R under hold, so Cz follows the clamp. In lock its
* gate is at ground and vctrl and vz lie within millivolts of each other.
xsr vctrl hold vz vss sg13_lv_nmos w=8u l=0.13u ng=1          ; clamp settles from 0.80 V in 0.77 us at slow (1.68 us without, 0.95 us at 4 um)

* POLE
* Only 0.36 pF is drawn. The varactors, the pump and the wiring add about 0.35 pF on vctrl,
* which brings Cp to about 0.71 pF.
xcp vctrl vss cap_cmim w=15.5u l=15.5u            ; 0.36 pF drawn

.ends
