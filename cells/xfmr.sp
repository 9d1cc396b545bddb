* ideal coupled inductors, because the transformer lies outside the drawn core and the kit has no inductor model
.subckt xfmr DP DN VDDPA OUT GND

* primary halves, 1.36 nH from DP to DN
* la = 0.425 nh and a half-to-half coupling of 0.6 give 2 La (1 + 0.6) = 1.36 nH
* 0.8 of the first 1.7 nH, so the primary resonates with the drawn core's drain capacitance
Lpa DP np1 0.425n
Rpa np1 VDDPA 0.8545
Lpb VDDPA np2 0.425n
Rpb np2 DN 0.8545

* secondary, OUT to GND, 1.36 nH as well so the 1:1 ratio holds
Ls OUT ns 1.36n
Rs ns GND 1.709

* couplings
* each half carries half of the 1.088 nH primary-secondary mutual: 0.544 / sqrt(0.425 x 1.36) = 0.716
Kpp Lpa Lpb 0.6
Kpa Lpa Ls 0.717
Kpb Lpb Ls 0.717
.ends xfmr
