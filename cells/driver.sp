.subckt driver INP INN OUTP OUTN VG_DRV EN VDD GND

* input termination and coupling
* 200 ohm rather than a match to the 100 ohm source: the pins swing 2.5 dB more for the same available
* power and the termination takes about half the input power, for a return loss near 9.5 dB
xterm INP INN GND rppd w=2u l=1.27u b=0 ; 200 ohm
xcinp INP GP cap_cmim w=63u l=63u ; 6 pf against about 1 pf of gate, so 0.86 of the pin swing reaches it
xcinn INN GN cap_cmim w=63u l=63u ; 6 pf
xbiasp VG_DRV GP GND rppd w=1u l=19u b=0 ; 5 kohm, high-pass corner near 5 mhz
xbiasn VG_DRV GN GND rppd w=1u l=19u b=0 ; 5 kohm

* loads
* the output cannot rise above VDD, and against about 3 pf of load the rise is
* rc-limited, so a larger resistor lowers the swing at VDD 1.08 V
xloadp VDD OUTP GND rppd w=50u l=5.5u b=0 ; 30 ohm, 33 ohm at wcs
xloadn VDD OUTN GND rppd w=50u l=5.5u b=0 ; 30 ohm

* common source pair, class ab
* 10 ma a side at rest, 17 ua/um and gm/id 11 (gm/id table sg13_lv_nmos_l130n), rising to about 20 ma at full drive
xmp OUTP GP TAIL GND sg13_lv_nmos w=600u l=0.13u ng=120
+ as='5u*(2*0.34u+59*0.38u)' ad='5u*0.19u*120' ps='2*(5u*61+2*0.34u+59*0.38u)' pd='(5u+0.38u)*120' ; wide, so the peak current at full drive runs well above rest, 5 um fingers
xmn OUTN GN TAIL GND sg13_lv_nmos w=600u l=0.13u ng=120
+ as='5u*(2*0.34u+59*0.38u)' ad='5u*0.19u*120' ps='2*(5u*61+2*0.34u+59*0.38u)' pd='(5u+0.38u)*120' ; 5 um fingers

* footer
* keep the footer under 1 ohm at ss_hot (EN at 1.62 V). the bias replica copies its 10 um finger.
* its gate follows EN through 5 kohm, so after EN falls the footer stays on for about 40 ns.
* Opened at once, it let the driver's outputs step up through Cc into the class-AB gates while
* the cascode gates were still high, and the stage drew 184 mA for 5 ns.
xfooter_gate EN FOOT GND rppd w=1u l=19u b=0 ; 5 kohm against about 10 pf of gate
xfooter TAIL FOOT GND GND sg13_hv_nmos w=4000u l=0.45u ng=400
+ as='10u*(2*0.34u+199*0.38u)' ad='10u*0.19u*400' ps='2*(10u*201+2*0.34u+199*0.38u)' pd='(10u+0.38u)*400' ; 0.6 ohm at tt
.ends driver
