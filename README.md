# timephase

timephase is a current-mode first-order allpass phase shifter for IHP SG13G2 at 1.2 V. It sits in the receive path of an inductive position-sensor chip, where it turns the received carrier's phase to line up with the synchronous demodulator's reference. Its transfer is

    H(s) = i_out / i_in = (sC - gm) / (sC + gm),   gm = Io / VT

so the phase falls from 180 degrees through 90 degrees at f_o to 0 degrees, with a flat gain. The pole is tuned from 1 to 4 MHz by a static 4-bit code, and it is held over 0 to 85 C by translinear PTAT biasing: a delta-VBE source gives I_PTAT = VT ln(8) / R, and an alternating translinear loop scales it by IB1/IB2, so f_o = ln(8) (IB1/IB2) / (2 pi R C) and VT drops out. The code sets IB1/IB2 = 0.5 + 0.1 code, and code 5 is the nominal 2 MHz. Every figure is untrimmed.

```
 ibias ──► bias_dac ──IB1, IB2──► gain_cell ◄──I_PTAT── ptat_source (start-up)
 code[3:0] ──┘                       │ Io
                                     ▼
 ┌──────────────────────────── allpass_core ──────────────────────────────┐
 │ bias mirror: Io ► follower bias, DC source, common-gate and cascode bias│
 │ in ─► Q0 (diode) ─┬─► Q1 ─► feed mirror ─► X: Q3 (diode) ‖ C = 4 pF     │
 │                   │                          Q4 = 2 × Q3 ─► sinks 2(Io + i g)
 │                   └─► Q2 ─► direct mirror ─► out ◄── DC source Io       │
 └────────────────────────────────────────────────────────────────────────┘
```

## Results

The figures below come from `signoff run signoff/timephase.toml` on the schematic (with junction areas and estimated wire loads), as CI runs it. No block is drawn yet, so no figure comes from an extracted layout. The worst corner of each row is given. Corners are tt (1.20 V, 27 C), slow_cold (ss, 1.14 V, 0 C, res, cap and hbt wcs) and fast_hot (ff, 1.26 V, 85 C, bcs).

| row | limit | worst | where | status |
|---|---|---|---|---|
| f_o at code 5 (main_typical) | 1.90 to 2.10 MHz | 2.000 MHz | tt | met |
| f_o drift at code 5, 0 to 85 C | at most 4 % | 1.45 % | slow_cold | met |
| gain from f_o/20 to 5 f_o | at most 0.8 dB | 0.21 dB | slow_cold | met |
| gain, 30 mismatch samples | at most 0.8 dB | 4.05 dB | tt | missed, pending |
| phase at 2 f_o | 49 to 57 deg | 50.7 deg | fast_hot | met |
| supply ripple to output, 10 kHz to 20 MHz | at most 3 uA/V | 1.05 uA/V | slow_cold | met |
| THD at f_o, 0.1 uA peak | at most 3 % | 2.06 % | slow_cold | met |
| f_o at code 0 against half of code 5 | within 8 % | +0.81 % | tt | met |
| f_o at code 15 against twice code 5 | within 8 % | -1.43 % | tt | met |
| power over codes 0 to 15 | at most 80 uW | 47.2 uW | tt | met |
| phase at a 2.0 MHz carrier (main_corners) | 65 to 115 deg | 78.0 to 102.5 deg | slow_cold, fast_hot | met |
| servo phase margin, codes 0 and 15 | at least 45 deg | 82.1 deg | tt | met |
| start-up, Io within 2 % from the start of a 10 us ramp | at most 20 us | 11.4 us | slow_cold | met |
| model against transistors, phase at 2 f_o | at most 3 deg | | | not built, pending |
| drift, stretch | at most 2 % | 1.45 % | slow_cold | met |
| THD, stretch | at most 2 % | 2.06 % | slow_cold | missed, pending |

The project's own rows, from the same run, are in the table below.

| row | limit | worst | where | status |
|---|---|---|---|---|
| f_o at codes 1, 2, 4 and 8 against (0.5 + 0.1 code) times f_o at code 5 | within 8 % | +0.63 % at code 1 | tt | met |
| start-up at codes 0 and 15 | at most 20 us | 14.0 us at code 0 | slow_cold | met |
| supply current with the host sink off and its 10 MOhm left on ibias, over that in operation | at most 0.5 | 0.35 | slow_cold | met |
| supply current with ibias open, over that in operation | at most 1 | 0.34 | slow_cold | met |
| supply current at 0.5 IB2, over that in operation | at most 1 | 0.93 | fast_hot | met |

The supply current at 2 IB2 is printed (1.18 times that in operation at slow_cold) and not bound, because the DAC's own branches carry twice their current there while Io stays at its value.

## Pins

| pin | kind | level | notes |
|---|---|---|---|
| vdd | supply | 1.14 to 1.26 V | shared with the digital decimator |
| vss | ground | 0 V | substrate |
| in | current input | one VBE, 0.55 to 0.75 V | signal current into the pin |
| out | current output | set by the load, about one VBE | signal current out of the pin, zero nominal DC |
| ibias | bias input | vdd - VSG | IB2 = 1.3 uA drawn out of the pin by the host. With the pin open the integrator bias is clamped off |
| code[3:0] | static CMOS | 0 or vdd | tuning code, 5 nominal |

## Design

| cell | file | contents |
|---|---|---|
| ptat_source | cells/ptat_source.spice | Qa (1 unit, diode-connected, driving the common base) and Qb (8 units around Qa) with rppd R of about 38 kOhm in Qb's emitter, a self-cascoded 1:1 PMOS mirror with its diode on Qb's collector and its gate decoupled to vdd by 2 pF, a start-up released by a weak copy of the mirror current, and the I_PTAT copies |
| gain_cell | cells/gain_cell.spice, cells/gain_loop.spice | alternating loop of Q1g (1 unit), Q2g (8), Q3g (8) and Q4g (1), an NMOS servo on the shared emitter node compensated at Q2g's collector, and the bias-present clamp, which grounds B3 while the DAC sense current is below about 0.1 to 0.2 IB2 |
| bias_dac | cells/bias_dac.spice | PMOS diode at ibias and self-cascoded unit sources of 0.1 IB2: 10 for IB2, 5 fixed plus 1, 2, 4 and 8 switched for IB1, and one for the clamp sense |
| allpass_core | cells/allpass_core.spice | follower (two units per device), integrator (Q3 two units, Q4 four, cap_cmim of 4 pF), LV-cascoded PMOS feed, direct and bias mirrors (cells/pmos_mirror.spice), DC source, NMOS common-gate stages under Q1 and Q2, and the cascode bias replica |
| timephase | cells/timephase.spice | top-level wiring and the wire loads between the blocks, included by the testbenches |

The PTAT mirror has its diode on the 8-unit side, because with the diode on the 1-unit side the loop gain around the cell is +3.1 and the operating point cannot hold, although .op finds it. R is trimmed by the default of the parameter lres for a measured 90 degree crossing of 2.00 MHz at tt. The design review is kept in doc/design_review.rst and the design failures met on the way in doc/design_notes.md.

## Testbenches

Every testbench is a plain ngspice deck in benches/. The input is a signal current in parallel with 100 MOhm and 30 fF, the load is a copy of the follower biased by 1.3 uA, ibias is drawn by a 1.3 uA sink in parallel with 10 MOhm, and the code pins are driven through 1 kOhm. Each AC bench checks that the integrator bias is up before it writes any record. Records are turned into figures by the measurement package in measure/, which has its own tests in tests/.

| bench | figures |
|---|---|
| ac | fo_mhz, gain_error_db, phase_2fo_deg, io_ua |
| drift | fo at 0, 27 and 85 C in one deck, drift_pct |
| ripple | supply_ua_per_v |
| thd | thd_pct of a transient at the deck's own measured f_o |
| tran | phase_deg and gain_db at a 2.0 MHz carrier |
| tuning | f_o at codes 0, 1, 2, 4, 5, 8 and 15, and each code's error against the ideal ratio |
| power | power at each code and power_max_uw, over a transient through codes 0 to 15 |
| loop | servo phase margin at codes 0 and 15, by voltage injection at the servo gate |
| startup | settle_us from the start of a 10 us supply ramp, at code 5 and, in a project row, at codes 0 and 15 |
| bias_fault | supply current at 0.5 and 2 times IB2, with the host sink off and with ibias open |
| blocks/chain, blocks/core_ac | the bias chain and the core alone, for design work only |

## Commands

| command | does |
|---|---|
| `make test` | the project's test command: prints signoff/pending, runs the tests in tests/ and then `signoff run` on each configuration in signoff/ |
| `make` | the main job, the ac bench at tt |
| `make sim BENCH=ac CORNER=slow_cold` | one bench at one corner |

The project needs `signoff`, the sign-off command of this machine, with ngspice and the IHP SG13G2 PDK under $PDK_ROOT, and Python 3 with numpy and pytest. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything failing is listed in signoff/pending, which CI prints.

A configuration of kind models does not check that the corners are there, that every block is transistors, or that a figure comes from a simulation. The project checks these itself. tests/test_cells.py holds the configuration's corners to the specified supply and temperature ranges, and holds every cell to kit devices and the project's own subcircuits, with no primitive or ideal element, with junction areas on every MOS and no multiplier on an own subcircuit. Every figure is printed either by ngspice in the bench's own run or by the measurement package from records that the same run wrote, and a missing or garbled record fails.
