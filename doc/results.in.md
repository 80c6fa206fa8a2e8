Each row's worst figure over its corners is given below with its limit, its margin and the corner where
it is worst. The figures come from
{{run}}.
In that run the bit cell and the sense slice are simulated as extracted from their layouts (capacitance
only), the sequencer as its routed netlist with extracted wire loads, and the
other blocks as transistor schematics; the model rows come from the timed model, the logic rows from
Icarus and OpenROAD. Every corner's figure is in `doc/datasheet.md`.

| row | worst figure | limit | margin | worst corner |
|---|---|---|---|---|
| full_array_errors, bits | {{extreme full_array_errors max .0f}} | 0 | {{margin full_array_errors max 0 .0f}} | tt |
| full_array_bits, bits | {{extreme full_array_bits min .0f}} | at least 512 | {{margin full_array_bits min 512 .0f}} | tt |
| checkerboard_errors, bits | {{extreme checkerboard_errors max .0f}} | 0 | {{margin checkerboard_errors max 0 .0f}} | {{worst checkerboard_errors max}} |
| checkerboard_bits, bits | {{extreme checkerboard_bits min .0f}} | at least 62 | {{margin checkerboard_bits min 62 .0f}} | {{worst checkerboard_bits min}} |
| checkerboard_mismatch, worst of 10 seeds, bits | {{largest checkerboard_mismatch tt .0f}} | 0 | | tt |
| access, ns | {{extreme access max .3f}} | at most 4.0 | {{margin access max 4.0 .3f}} | {{worst access max}} |
| access_typical (stretch), ns | {{extreme access_typical max .3f}} | at most 2.5 | {{margin access_typical max 2.5 .3f}} | tt |
| access_budget, the plan's stage-2 budget, ns | {{extreme access_budget max .3f}} | at most 3.3 | {{margin access_budget max 3.3 .3f}} | {{worst access_budget max}} |
| bl_split, mV | {{extreme bl_split min .1f}} | at least 72 | {{margin bl_split min 72 .1f}} | {{worst bl_split min}} |
| sa_offset, sigma of 40 seeds, mV | {{extreme sa_offset max .2f}} | at most 12 | {{margin sa_offset max 12 .2f}} | tt |
| wake, ns | {{extreme wake max .2f}} | at most 20 | {{margin wake max 20 .2f}} | {{worst wake max}} |
| wake_fast (stretch), ns | {{extreme wake_fast max .2f}} | at most 5 | {{margin wake_fast max 5 .2f}} | {{worst wake_fast max}} |
| pd_current, uA | {{extreme pd_current max .3f}} | at most 2 | {{margin pd_current max 2 .3f}} | ff_hot |
| read_power, mW | {{extreme read_power max .3f}} | at most 0.5 | {{margin read_power max 0.5 .3f}} | tt |
| model_access, % | {{extreme model_access max .2f}} | at most 10 | {{margin model_access max 10 .2f}} | {{worst model_access max}} |
| seq_bench, failed checks | {{extreme seq_bench max .0f}} | 0 | {{margin seq_bench max 0 .0f}} | logic |
| seq_reset, unknown outputs | {{extreme seq_reset max .0f}} | 0 | {{margin seq_reset max 0 .0f}} | logic |
| seq_route, violations | {{extreme seq_route max .0f}} | 0 | {{margin seq_route max 0 .0f}} | flow |
| seq_hold_fast, the tightest slack, ns | {{extreme seq_hold_fast min .3f}} | at least 0 | {{margin seq_hold_fast min 0 .3f}} | fast Liberty |
| snm_q_high, read SNM, mV | {{extreme snm_q_high min .1f}} | at least 120 | {{margin snm_q_high min 120 .1f}} | {{worst snm_q_high min}} |
| snm_q_low, read SNM, mV | {{extreme snm_q_low min .1f}} | at least 120 | {{margin snm_q_low min 120 .1f}} | {{worst snm_q_low min}} |
| write_bl, share of VDD | {{extreme write_bl min .3f}} | at least 0.2 | {{margin write_bl min 0.2 .3f}} | {{worst write_bl min}} |
| write_blb, share of VDD | {{extreme write_blb min .3f}} | at least 0.2 | {{margin write_blb min 0.2 .3f}} | {{worst write_blb min}} |
| snm_q_high_spread, sigma over mean, 40 seeds | {{extreme snm_q_high_spread max .4f}} | at most 0.1667 | {{margin snm_q_high_spread max 0.1667 .4f}} | ff_low_hot |
| snm_q_low_spread, sigma over mean, 40 seeds | {{extreme snm_q_low_spread max .4f}} | at most 0.1667 | {{margin snm_q_low_spread max 0.1667 .4f}} | ff_low_hot |
| write_bl_spread, sigma over mean, 40 seeds | {{extreme write_bl_spread max .4f}} | at most 0.1667 | {{margin write_bl_spread max 0.1667 .4f}} | sf_cold |
| write_blb_spread, sigma over mean, 40 seeds | {{extreme write_blb_spread max .4f}} | at most 0.1667 | {{margin write_blb_spread max 0.1667 .4f}} | sf_cold |
| array_area, um2 | {{extreme array_area max .1f}} | at most 1664 | {{margin array_area max 1664 .1f}} | drawn |
| array_bl_crosstalk, % | {{extreme array_bl_crosstalk max .2f}} | at most 10 | {{margin array_bl_crosstalk max 10 .2f}} | {{worst array_bl_crosstalk max}} |
| wake_inrush_peak, mA | {{extreme wake_inrush_peak max .2f}} | at most 15 | {{margin wake_inrush_peak max 15 .2f}} | {{worst wake_inrush_peak max}} |
| wake_inrush_slope, mA/ns | {{extreme wake_inrush_slope max .1f}} | at most 100 | {{margin wake_inrush_slope max 100 .1f}} | {{worst wake_inrush_slope max}} |
| wake_vdd_min, % of the supply | {{extreme wake_vdd_min min .2f}} | at least 95 | {{margin wake_vdd_min min 95 .2f}} | {{worst wake_vdd_min min}} |
| clamp_energy, pJ a read | {{extreme clamp_energy max .3f}} | at most 0.6 | {{margin clamp_energy max 0.6 .3f}} | tt |
| sa_offset_nominal, without mismatch, mV | {{extreme sa_offset_nominal max .2f}} (highest), {{extreme sa_offset_nominal min .2f}} (lowest) | -2 to 2 | {{margin sa_offset_nominal max 2 .2f}}, {{margin sa_offset_nominal min -2 .2f}} | {{worst sa_offset_nominal max}}, {{worst sa_offset_nominal min}} |
| sa_offset_budget, sigma of 40 seeds, mV | {{extreme sa_offset_budget max .2f}} | at most 8 | {{margin sa_offset_budget max 8 .2f}} | tt |
| access_cap_wcs, extracted capacitors x 1.1, ns | {{extreme access_cap_wcs max .3f}} | at most 4.0 | {{margin access_cap_wcs max 4.0 .3f}} | {{worst access_cap_wcs max}} |
| wake_q_quiet, ns | {{extreme wake_q_quiet min .2f}} | at least 1 | {{margin wake_q_quiet min 1 .2f}} | {{worst wake_q_quiet min}} |
| array_crit_bl_cap, % | {{extreme array_crit_bl_cap max .2f}} | at most 3 | {{margin array_crit_bl_cap max 3 .2f}} | {{worst array_crit_bl_cap max}} |
| array_crit_wl_cap, % | {{extreme array_crit_wl_cap max .2f}} | at most 3 | {{margin array_crit_wl_cap max 3 .2f}} | {{worst array_crit_wl_cap max}} |
| core_area, um2 | {{extreme core_area max .1f}} | at most 3500 | {{margin core_area max 3500 .1f}} | drawn |
| core_split_at_sae, DL-DLB, mV | {{extreme core_split_at_sae min .1f}} | at least 72 | {{margin core_split_at_sae min 72 .1f}} | {{worst core_split_at_sae min}} |
| core_well_spacing, um | {{extreme core_well_spacing min .3f}} | at least 1.8 | {{margin core_well_spacing min 1.8 .3f}} | drawn |

The specification's goal, the worst split at SAE over the offset's sigma, reads {{goal split_over_sigma .1f}}
against at least 6. A negative margin is a row not met; each such row is in `signoff/pending` with its
reason.
