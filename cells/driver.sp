.subckt driver INP INN OUTP OUTN VG_DRV EN VDD GND

* input termination and coupling
xterm INP INN GND rppd w=4u l=1.27u b=0 ; 100 ohm, matches the differential source
xcinp INP GP cap_cmim w=51.6u l=51.6u ; 4 pf, about 0.87 of the pin swing reaches the gate
xcinn INN GN cap_cmim w=51.6u l=51.6u ; 4 pf
xbiasp VG_DRV GP GND rppd w=1u l=19u b=0 ; 5 kohm, high-pass corner near 8 mhz
xbiasn VG_DRV GN GND rppd w=1u l=19u b=0 ; 5 kohm

* loads
xloadp VDD OUTP GND rppd w=50u l=5.5u b=0 ; 30 ohm, 0.3 ma/um at 15 ma
xloadn VDD OUTN GND rppd w=50u l=5.5u b=0 ; 30 ohm

* common source pair
* 60 ua/um at vgs 0.70 v, gm/id 7.1 (gm/id table sg13_lv_nmos_l130n)
xmp OUTP GP TAIL GND sg13_lv_nmos w=250u l=0.13u ng=50
+ as='5u*(2*0.34u+24*0.38u)' ad='5u*0.19u*50' ps='2*(5u*26+2*0.34u+24*0.38u)' pd='(5u+0.38u)*50' ; 15 ma, 5 um fingers
xmn OUTN GN TAIL GND sg13_lv_nmos w=250u l=0.13u ng=50
+ as='5u*(2*0.34u+24*0.38u)' ad='5u*0.19u*50' ps='2*(5u*26+2*0.34u+24*0.38u)' pd='(5u+0.38u)*50' ; 15 ma, 5 um fingers

* footer
* keep the footer under 1 ohm at ss_hot (EN at 1.62 V). the bias replica copies its 10 um finger.
xfooter TAIL EN GND GND sg13_hv_nmos w=4000u l=0.45u ng=400
+ as='10u*(2*0.34u+199*0.38u)' ad='10u*0.19u*400' ps='2*(10u*201+2*0.34u+199*0.38u)' pd='(10u+0.38u)*400' ; 0.6 ohm at tt
.ends driver
