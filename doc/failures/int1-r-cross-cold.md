# int1 held-code r too high at ss, -40 C, 1.32 V

With the 27 C, 1.2 V code held, the int1 bench at slow printed r_cross_max = 0.856 at -40 C and 1.32 V, against 0.85 (schematic, `signoff sim signoff/drytrim.toml int1 --corner slow --samples 0`). There G_p with the heads held off fell to 22.8 nS from 28.4 nS at -40 C and 1.08 V, while the NRL's strength (r times G_p, 19.5 nS) stayed close to its trimmed value. r follows G_p and not the NRL (DR23).

No change was made for this row alone. After the NRL units went to 0.3u/40u for the margins (see the note on the margins at 105 C and 1.08 V), the same bench gave 0.840 at -40 C and 1.32 V (code 9, G_p 22.4 nS, strength 18.8 nS), so the row is met with 0.010 to spare. The other corners give 0.810 at tt and 0.810 at fast. G_p itself still falls by the same 21% from 1.08 to 1.32 V when cold, so the row stays close to its limit.
