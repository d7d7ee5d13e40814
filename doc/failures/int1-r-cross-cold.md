# int1 held-code r too high at ss, -40 C, 1.32 V

With the 27 C, 1.2 V code held, the int1 bench at slow printed r_cross_max = 0.856 at -40 C and 1.32 V, against 0.85 (schematic, `signoff sim signoff/drytrim.toml int1 --corner slow --samples 0`). There G_p with the heads held off fell to 22.8 nS from 28.4 nS at -40 C and 1.08 V, while the NRL's strength (r times G_p, 19.5 nS) stayed close to its trimmed value. r follows G_p and not the NRL (DR23).

No change was made for this row alone. With the NRL units' bulk on VDD and the common-mode and fold-node changes described in the note on the margins at 105 C and 1.08 V, the same bench gave 0.798 at -40 C and 1.32 V (code 6, G_p 22.9 nS, strength 18.3 nS), so the row is met. The other corners give 0.834 at tt and 0.790 at fast. With the 0.3u/40u NRL units of the earlier attempts the figure was 0.840. G_p itself still falls by about 21% from 1.08 to 1.32 V when cold, so the row depends on how the NRL's strength moves with supply there.
