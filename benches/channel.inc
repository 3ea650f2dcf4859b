* Litaf comparator channel: one preamplifier and latch pair with the load and drive it has on the filter

* One pair as it sits on the filter: OTA4's closed-loop output resistance in ph1 (about
* 1/(gm beta), 1 kohm), the 1 pF ADC load, the preamplifier, the latch and a few fF of logic.
.subckt channel inp inn q op on p1 p2 p2b calp calb lclk vbn vcmo vdd vss
rsp inp wp 1k
rsn inn wn 1k
cadcp wp vss 1p
cadcn wn vss 1p
xpre wp wn op on p1 p2 p2b calp calb vbn vcmo vdd vss preamp
xlatch op on lclk q qb vdd vss latch
cq q vss 5f
cqb qb vss 5f
.ends channel
