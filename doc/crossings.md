# Corner crossings

The shortest bench of each block was run once at the crossings of process, supply, temperature and passives that the specification's ranges allow and that CI does not run. The schematic was simulated. `make crossings` writes this file, and a block that fails here is listed, not mended.

| crossing | models | supply | temperature |
|---|---|---|---|
| ff_1v08_105c (fast devices at low supply and hot) | mos_ff, res and cap bcs | 1.08 V | 105 C |
| ss_1v32_0c (slow devices at high supply and cold) | mos_ss, res and cap wcs | 1.32 V | 0 C |
| tt_passives_wcs_mos_ff (worst-case passives with fast devices) | mos_ff, res and cap wcs | 1.2 V | 27 C |
| tt_passives_bcs_mos_ss (best-case passives with slow devices) | mos_ss, res and cap bcs | 1.2 V | 27 C |

Run on 2026-12-25, netlist commit 9bc6d26 as committed, cells sha256 bbe6bc12ceb3.

| crossing | block | bench | result | figures or failure |
|---|---|---|---|---|
| ff_1v08_105c | slice | offset threshold, nominal sample | ran | threshold_mv = 166.9 |
| ff_1v08_105c | slice | python3 -m aladroop.slice_decision | ran | time_ns = 0.7226 |
| ff_1v08_105c | clock buffer and bias | benches/bias.sp | ran | vb_settle_ns = 556.2, vb_mv = 549.6 |
| ff_1v08_105c | whole quantizer | python3 -m aladroop.toggle | ran | cycles = 4 |
| ss_1v32_0c | slice | offset threshold, nominal sample | ran | threshold_mv = 157.1 |
| ss_1v32_0c | slice | python3 -m aladroop.slice_decision | ran | time_ns = 0.6697 |
| ss_1v32_0c | clock buffer and bias | benches/bias.sp | ran | vb_settle_ns = 526.2, vb_mv = 689.5 |
| ss_1v32_0c | whole quantizer | python3 -m aladroop.toggle | ran | cycles = 4 |
| tt_passives_wcs_mos_ff | slice | offset threshold, nominal sample | ran | threshold_mv = 165.9 |
| tt_passives_wcs_mos_ff | slice | python3 -m aladroop.slice_decision | ran | time_ns = 0.5789 |
| tt_passives_wcs_mos_ff | clock buffer and bias | benches/bias.sp | ran | vb_settle_ns = 468.7, vb_mv = 610.7 |
| tt_passives_wcs_mos_ff | whole quantizer | python3 -m aladroop.toggle | ran | cycles = 4 |
| tt_passives_bcs_mos_ss | slice | offset threshold, nominal sample | ran | threshold_mv = 158.8 |
| tt_passives_bcs_mos_ss | slice | python3 -m aladroop.slice_decision | ran | time_ns = 0.8275 |
| tt_passives_bcs_mos_ss | clock buffer and bias | benches/bias.sp | ran | vb_settle_ns = 506.2, vb_mv = 659.1 |
| tt_passives_bcs_mos_ss | whole quantizer | python3 -m aladroop.toggle | ran | cycles = 3 |
