# Corner crossings

The shortest bench of each block was run once at the crossings of process, supply, temperature and passives that the specification's ranges allow and that CI does not run. The schematic was simulated. `make crossings` writes this file, and a block that fails here is listed, not mended.

| crossing | models | supply | temperature |
|---|---|---|---|
| ff_1v08_105c (fast devices at low supply and hot) | mos_ff, res and cap bcs | 1.08 V | 105 C |
| ss_1v32_0c (slow devices at high supply and cold) | mos_ss, res and cap wcs | 1.32 V | 0 C |
| tt_passives_wcs_mos_ff (worst-case passives with fast devices) | mos_ff, res and cap wcs | 1.2 V | 27 C |
| tt_passives_bcs_mos_ss (best-case passives with slow devices) | mos_ss, res and cap bcs | 1.2 V | 27 C |

Run on 2026-12-25, netlist commit 8ab8a78 with uncommitted changes in cells/, cells sha256 dab4a52d126e.

| crossing | block | bench | result | figures or failure |
|---|---|---|---|---|
| ff_1v08_105c | slice | offset threshold, nominal sample | failed | nominal sample at ff_1v08_105c: the top end +184.00 mV read 0 from above, so the threshold lies outside +104.00 to +184.00 mV |
| ff_1v08_105c | slice | benches/slice_decision.sp | failed | no time_ns printed (build/h3/crossings/ff_1v08_105c/benches_slice_decision_sp) |
| ff_1v08_105c | clock buffer and bias | benches/bias.sp | failed | no vb_settle_ns printed (build/h3/crossings/ff_1v08_105c/benches_bias_sp) |
| ff_1v08_105c | whole quantizer | python3 -m aladroop.toggle | ran | cycles = 7 |
| ss_1v32_0c | slice | offset threshold, nominal sample | failed | nominal sample at ss_1v32_0c: the top end +184.00 mV read 0 from above, so the threshold lies outside +104.00 to +184.00 mV |
| ss_1v32_0c | slice | benches/slice_decision.sp | failed | no time_ns printed (build/h3/crossings/ss_1v32_0c/benches_slice_decision_sp) |
| ss_1v32_0c | clock buffer and bias | benches/bias.sp | failed | no vb_settle_ns printed (build/h3/crossings/ss_1v32_0c/benches_bias_sp) |
| ss_1v32_0c | whole quantizer | python3 -m aladroop.toggle | ran | cycles = 7 |
| tt_passives_wcs_mos_ff | slice | offset threshold, nominal sample | failed | nominal sample at tt_passives_wcs_mos_ff: the top end +184.00 mV read 0 from above, so the threshold lies outside +104.00 to +184.00 mV |
| tt_passives_wcs_mos_ff | slice | benches/slice_decision.sp | failed | no time_ns printed (build/h3/crossings/tt_passives_wcs_mos_ff/benches_slice_decision_sp) |
| tt_passives_wcs_mos_ff | clock buffer and bias | benches/bias.sp | failed | no vb_settle_ns printed (build/h3/crossings/tt_passives_wcs_mos_ff/benches_bias_sp) |
| tt_passives_wcs_mos_ff | whole quantizer | python3 -m aladroop.toggle | ran | cycles = 7 |
| tt_passives_bcs_mos_ss | slice | offset threshold, nominal sample | failed | nominal sample at tt_passives_bcs_mos_ss: the top end +184.00 mV read 0 from above, so the threshold lies outside +104.00 to +184.00 mV |
| tt_passives_bcs_mos_ss | slice | benches/slice_decision.sp | failed | no time_ns printed (build/h3/crossings/tt_passives_bcs_mos_ss/benches_slice_decision_sp) |
| tt_passives_bcs_mos_ss | clock buffer and bias | benches/bias.sp | failed | no vb_settle_ns printed (build/h3/crossings/tt_passives_bcs_mos_ss/benches_bias_sp) |
| tt_passives_bcs_mos_ss | whole quantizer | python3 -m aladroop.toggle | ran | cycles = 7 |
