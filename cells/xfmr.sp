* ideal coupled inductors, because the transformer lies outside the drawn core and the kit has no inductor model
.subckt xfmr DP DN VDDPA OUT GND

* primary halves, 1.7 nH from DP to DN
* la = 0.53 nh and a half-to-half coupling of 0.6 give 2 La (1 + 0.6) = 1.70 nH
Lpa DP np1 0.53n
Rpa np1 VDDPA 1.068
Lpb VDDPA np2 0.53n
Rpb np2 DN 1.068

* secondary, OUT to GND
Ls OUT ns 1.70n
Rs ns GND 2.136

* couplings
* each half carries half of the 1.36 nH primary-secondary mutual: 0.68 / sqrt(0.53 x 1.70) = 0.717
Kpp Lpa Lpb 0.6
Kpa Lpa Ls 0.717
Kpb Lpb Ls 0.717
.ends xfmr
