# Crossings

Cases at crossings of the specification's ranges that the locked corners (tt, ss_cold, ff_hot) do
not cover, with the command that runs each. `records/crossings.toml` is `signoff/adc.toml` with two
more corners: ff_cold_hv (ff, -20 C, 1.9 V, res and cap low) and ss_hot_lv (ss, 85 C, 1.7 V, res and
cap high). All figures are schematic (transistor netlists with junction areas and estimated wire
loads). Only clk_gaps has run at the crossings so far; the other blocks' shortest benches have not
(pending key crossings).

| Bench | Corner | Figure | Command |
|---|---|---|---|
| clk_gaps | ff_cold_hv | phase_gap_ns = 1.938 with the delay line's long-channel inverters at L = 2 um (design review RV-16, under the project's 2 ns row); 2.191 at L = 2.2 um (phase_min_ns 191.78, clkd_clkh_ns 2.72) | `signoff sim records/crossings.toml clk_gaps --corner ff_cold_hv` |
| clk_gaps | ss_hot_lv | L = 2.2 um: phase_gap_ns = 4.123, phase_min_ns = 189.51, clkd_clkh_ns = 4.684 | `signoff sim records/crossings.toml clk_gaps --corner ss_hot_lv` |
| clk_gaps | tt, ss_cold, ff_hot (for comparison) | L = 2.2 um: phase_gap_ns 3.067 / 3.552 / 2.713, phase_min_ns 190.72 / 189.54 / 191.46 | `signoff sim records/crossings.toml clk_gaps --corner tt,ss_cold,ff_hot` |
