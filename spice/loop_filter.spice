.subckt loop_filter vctrl hold vss

* ZERO
* R is rppd with a fifth of rhigh in series. The pump's current is vdd/(2 R) of an rppd, so with
* R all rppd, Icp R would depend on vdd alone, not on rppd's process or temperature. rhigh's
* -2300 ppm/K takes about 4 % off R at 125 C and adds about 3 % at -40 C against rppd's, so the
* loop's gain falls where the tank's gain peaks (hot) and rises where it flattens (cold), which
* narrows the loop's spread over corners.
xr vctrl vr vss rppd w=2u l=51.5u b=0             ; 6.69 kOhm at tt and 27 C, wide for flicker noise and matching
xrt vr vz vss rhigh w=4u l=4.7u b=0               ; 1.67 kOhm at tt and 27 C, a fifth of R; wide, as no DC flows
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
* Only 0.2 pF is drawn. The varactors, the pump and the wiring add about 0.55 pF on vctrl (the
* model bench's fit gave 0.92 pF in all with 0.36 pF drawn), which brings Cp to about 0.75 pF and
* its pole near 25 MHz, clear of the greatest crossover (6.5 MHz).
xcp vctrl vss cap_cmim w=11.55u l=11.55u          ; 0.2 pF drawn

.ends
