# READY never rises at ff, 105 C, 1.08 V

The wake bench at the fast process with VDD at 1.08 V (own_wake_fast_low_supply, 105 C) prints "READY never rose"
in both its cases: in `signoff sim signoff/drytrim.toml wake --corner fast --at vdd=1.08` with the cells of commit
141b399, and in the clean-clone CI run of commit afd76b8 (schematic both).

Cause: supply_good holds READY low because int1's VCM is 0.484 V there (int1 bench at fast, crossing at 105 C,
1.08 V, same CI run) while the room comparator rises at a VCM of 0.4997 V at ff and 105 C (ref bench at fast, same CI
run). The check is right to hold: at that same crossing int1's NRL cross pair (XM7) is 19.6 mV
short of V_DSAT + 25 mV with the x1 peak forced, and at 105 C, 1.08 V the NMOS cascode XMK1 keeps only 15.6 mV at tt (same CI run) and 6.1 mV at slow
(`signoff sim signoff/drytrim.toml int1 --corner slow --samples 0` on commit bdeefd7).
The 105 C, 1.08 V window is too narrow for the cascoded sinks and the NRL together.

Fix: not made yet. The folded int2 changes int2's tail need, one of the two NMOS-side needs that supply_good
replicates, and an
NRL that leaves more room at 105 C would let VCM rise; the row stays in signoff/pending until then.
