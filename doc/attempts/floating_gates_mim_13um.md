# Floating-gate error: 13 um coupling MIMs

Rows: floating_gates_settled, floating_gates_points, floating_gates_mismatch (miota_fg.fg_out_mv, at most 20 mV).

The coupling MIMs of the four input bridges went to 13 um.

Result (signoff run signoff/nenquad.toml, miota_fg on the extracted miota): 21.8 mV at ff_hot and 85 C,
15.6 mV at tt and ss_cold, four of the twelve supply and temperature points above 20 mV, and 16.3 to
27.7 mV over the ten mismatch samples at tt, nine of them above 20 mV. Each bridge well keeps 13 fF of
its own to vss, about 4 fF of it the n-well, and a larger MIM also loads every input of the OTA.
From 10 to 13 um (69% more area) the error at ff_hot fell by only 1.9 mV, and the ten mismatch
samples spread by 11 mV around it, so a larger MIM alone is not expected to bring every sample under 20 mV.
