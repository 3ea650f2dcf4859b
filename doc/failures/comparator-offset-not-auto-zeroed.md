# Comparator offset that the auto-zero did not remove

## Symptom
The first comparator was judged only without mismatch. Its preamplifier had a net negative
Miller term, and its input was held by an NMOS-only switch on ph1e, whose charge mismatch
lands on the preamplifier gates after the auto-zero.

## Cause
The neutralising devices `xk1` and `xk2` put about 2.9 fF from each gate to the opposite
output against about 2.4 fF of Cgd, so the preamplifier over-neutralised at a gain of 30 to
40, more so at -40 C. The ph1e hold switch opened before the latch decided, so its charge
error counted in full.

## Fix
The latch now evaluates at the fall of ph1e while the preamplifier still tracks the held
output through the ph1 switch, so no hold-switch charge reaches a decision, and it is reset
during ph2 while the preamplifier outputs are clamped to vcmo. The neutralising devices were
cut to 4/0.5 um (1.9 fF against 2.4 fF of Cgd). With this timing the preamplifier gain fell to
20.3 at ff_hot, because its load resistance drops at 125 C, so the PMOS loads went to 8/2 um,
which gives 25.3.

The `comparator` bench (32 pairs, each with its own mismatch, two seeded draws, schematic,
`signoff sim signoff/litaf.toml comparator --corner C --samples 2`) then gave an
input-referred offset of 0.11 to 0.13 mV sigma at tt, 0.12 to 0.13 at ss_cold and 0.17 to
0.19 at ff_hot, every pair within 0.31 mV, and no wrong decision at +-0.75 mV.
