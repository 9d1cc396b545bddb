* ideal coupled inductors, because the transformer lies outside the drawn core and the kit has no inductor model
.subckt xfmr DP DN VDDPA OUT GND

* primary halves, 1.265 nH from DP to DN
* la = 0.3953 nh and a half-to-half coupling of 0.6 give 2 La (1 + 0.6) = 1.265 nH
* 0.93 of the 1.36 nH that suited the 4 mm cascode, which holds FF's drain resonance near 2.14 GHz
* against the 4.5 mm cascode's extra 0.13 pF across the drains. The series resistance scales with it, so Q stays 12.
Lpa DP np1 0.3953n
Rpa np1 VDDPA 0.7947
Lpb VDDPA np2 0.3953n
Rpb np2 DN 0.7947

* secondary, OUT to GND, 1.36 nH
Ls OUT ns 1.36n
Rs ns GND 1.709

* couplings
* each half carries half of the 1.049 nH primary-secondary mutual: 0.525 / sqrt(0.3953 x 1.36) = 0.716
Kpp Lpa Lpb 0.6
Kpa Lpa Ls 0.717
Kpb Lpb Ls 0.717
.ends xfmr
