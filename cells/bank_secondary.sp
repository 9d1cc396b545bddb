.subckt bank_secondary OUT MODE_I MODE_B VSS

* series capacitor
* 3.5 pf in series with the ground-side capacitor sets the full-power load near 37 ohm at tt
* on the second drawn core. 3.2 pf gave more PAE at P1dB but left the main figure at
* 1.8 points at ff_hot, and 4 pf left FF drive-limited below BO at the top of the sweep.
* in back-off the off switch leaves part of it on OUT, which keeps the primary's
* circulating current down, so no fixed capacitor is needed
XCout OUT SA cap_cmim w=48.3u l=48.3u

* switch, on in full power
* 3 mm keeps its loss near 5% of the full-power output
* thirty 100 um devices, as the layout draws them, so the model's fixed 35 ohm a gate stays small
XMsw SA GATE SB VSS sg13_hv_nmos w=100u l=0.45u ng=20 m=30 as=20.5p ad=19p ps=118.2u pd=107.6u

* ground-side capacitor
* about eight times the output side, so the switch's drain and source stay near their bias
* level and no junction conducts, and both can sit at VDDPA while the switch is off
XCgnd SB VSS cap_cmim w=70u l=70u m=4 $ 29.4 pf, about eight times XCout, in four plates

* gate hold
* in back-off SA swings about 1.9 v around vddpa. Without this capacitor the floating gate
* followed SA through Cgd, the switch conducted at the top of each cycle and pumped SA below 0 V
XCgate GATE VSS cap_cmim w=57.7u l=57.7u

* bias feeds
* SB carries little swing, so its 2 kohm can follow MODE in about 60 ns into the ground-side
* capacitor. SA's feed is weak: off and swinging about 2 V in back-off, it rests where its
* junctions let it rather than being held at VDDPA.
XRsb SB MODE_I VSS rhigh w=1u l=1.5u $ 2.1 kohm
XRsa SA MODE_I VSS rhigh w=0.5u l=37u $ 100 kohm; at 27 kohm the step to FF pulled SA 0.23 V down before the switch closed, to -0.49 V at ff_cold
XRg GATE MODE_B VSS rhigh w=0.5u l=5u $ 15 kohm; 5 kohm held the gate harder against SA and let SA fall 0.09 V lower in back-off
.ends bank_secondary
