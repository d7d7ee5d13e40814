# int2 NRL head short of room when cold

With the 0.3u/40u NRL units and the outputs held at V(VCM), `signoff sim signoff/drytrim.toml int2 --corner slow --samples 0 --out /work/runs/wt-int2/int2_slow_c` (schematic, ss, -40 C, 1.08 V) printed a least margin of 12.7 mV on the last head device, XM9N of a stack of fourteen. Every other device had at least 100 mV there.

V(VCM) follows int1's NRL replica, whose units run at int1's W/L. int2's units need about 41 mV more V_SG at ss, -40 C (see int2-nrl-cross-pair-fast), so int2's NRL edge is that much lower than int1's while its output common mode stayed at V(VCM).

Two changes were made together:
- The CMFB reference device XMR is half a sense device, so the outputs sit n U_T ln 2 below V(VCM), about 18 mV at -40 C. The bottom of int2's window has more than 100 mV to spare when cold.
- The head stack went from fourteen to eleven R units. The longer NRL units had lowered r2 from 0.296 to 0.239 at fast, and the shorter stack brings it back near 0.3 with a larger head V_SD.

The same command then printed 32.0 mV on XM9K (/work/runs/wt-int2/int2_slow_d).

The sink bias change of int2-sink-cascode-hot then lowered G_p2 and raised r2 to 0.338 at slow (28.0 mV on XM9K, /work/runs/wt-int2/int2_slow_e), so the stack became twelve units. The final slow run printed 29.2 mV on XM9L with r2 0.315 (/work/runs/wt-int2/int2_slow). This is still the least margin of int2 at any crossing, and it is not far above 25 mV, because the cold NRL edge and the hot NRL cross pair pull the units' W/L in opposite directions.
