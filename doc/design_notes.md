# Design notes

Each entry is a failure met on the way, with its cause and its fix. Figures are from `signoff sim` at the corner named, on the schematic unless the entry says that the core was extracted. The attempts on a limit that stays missed are at the end.

## PTAT source

| failure | cause | fix |
|---|---|---|
| start-up took over 40 us and was released only by a kick | the first start-up sensed the common base, which sits at 0.45 V in the dead state, above the NMOS threshold | the start-up is released by a weak copy of the mirror current into an NMOS ratio against its pull-up |
| supply ripple to Io of 2.45 uA/V at 20 MHz | a long start-up PMOS gate on the common base coupled about 50 fF from vdd, the 1 pF mirror gate capacitor lost against about 40 fF of Qb collector load to vss, and nothing shunted B1 and B3 | start-up pull-up gates moved to vss, gate capacitor raised to 2 pF, 1 pF on B1 and B3 |
| in the whole circuit at tt, Io stayed near 1e-18 A after the supply ramp | the same start-up fault as above, seen before the fix landed | start-up released by the mirror copy, settle time now 9.3 us from the start of the ramp |

## Gain cell

| failure | cause | fix |
|---|---|---|
| Io read 1.69 uA at code 5 with the servo gate at 1.1 V | the servo NMOS (0.3/2 um) could not carry IB2 + I_PTAT at VDS = 55 mV, so Q2g saturated | servo widened to 0.4/1 um, gate now 0.64 V at tt |
| Q2g collector 0.23 V below its base | the next servo NMOS (1/1 um) was too strong | 0.4/1 um, now within 0.12 V |
| operating point failed with ibias open at slow_cold | HBT self-heating does not converge with the DAC and loop at zero current | the open case is reached inside a transient, by opening the pin during operation |
| with the host sink switched off and its 10 MOhm left on ibias, Io stayed at its full value and the shifter drew 0.84 of its current in operation | the clamp compared the sense current against the PTAT pull-up with an 8x mirror, so it released at 30 to 60 nA of IB2, below the 59 to 102 nA that the host resistance still draws | the compare device is 2x the sense diode, which puts the threshold near 0.1 to 0.2 IB2. That case now draws 0.35 of the current in operation |
| an IB2 ramp from zero after the clamp had held drew 9 to 16 times the supply current of operation | the servo gate sat at its IB2-only level when the clamp released I_PTAT into node e | a servo hold pulls the servo gate to vdd while the clamp holds, so the loop leaves the clamp from low Io. The 10 us ramp now peaks at 1.09 to 1.28 times the current in operation, the 100 us ramp at 1.00 |
| loop gain at 1 kHz of 5.3 dB at ss, 1.14 V and 85 C, and -0.45 dB with res bcs, with a code-0 tuning error of +3.2 and +5.7 % | the 0.4/1 um servo needed a 0.97 V gate and put the IB2 source into triode | servo 0.8/1 um, gate at most 0.65 V, loop gain 46 dB or more there |
| f_o spread of 31 % (sigma) over 30 samples | single-unit Qa, Q1g and Q4g | Qa:Qb of 4:32 and a loop of 4, 32, 32 and 4 units in common centroid, chain Io sigma 7.4 % |
| supply ripple of 1.54 to 1.84 uA/V after the arrays | about 100 fF of Qb collector load against the 2 pF gate capacitor | 4 pF on the PTAT mirror gate |
| the servo hold drew 0.35 to 0.82 uA while clamped and let go before B3 at 0 C | its first pull-up was always on and close to the clamp in strength | an inverter on ipull with a 0.15/40 um pull-up, no static current |
| the loop-gain bench could not find the loop subcircuit | signoff supplies only the listed cells that a deck instantiates, so a subcircuit defined beside gain_cell was missing when the deck used it alone | the loop moved to cells/gain_loop.spice, which gain_cell and the loop bench both include |

## Allpass core

| failure | cause | fix |
|---|---|---|
| supply ripple of 10.2 uA/V | the cascode gate was held only by the replica diode (about 110 kOhm) and followed vdd to 30 % at 5 MHz | 0.5 pF from the cascode gate to vdd |
| main mirror devices at VSD = 0.06 V | the first replica sink was an NMOS whose source sat on the npn diode, so it ran in triode | the replica sink is an npn copy of that diode |
| the gate stack source delivered 1.0 uA instead of 1.3 uA at slow_cold | a cascoded PMOS source, an NMOS diode and an npn diode need about 1.3 V there | a single PMOS source and an 8 um NMOS diode, whose error reaches ncg and the replica only through logarithms |
| phase at 2 f_o of 50.8 deg at fast_hot with two units per follower device | the input node delayed the direct path by 1.54 ns, with C_BC of Q1 and Q2 multiplied by about 2.8 at the common-gate source | one unit per follower device, for 51.2 deg. The integrator keeps two and four units because its mismatch weight is the largest |
| supply ripple of 1.05 uA/V with 2 um cascodes | their drain junctions to vdd sit on in and out | cascodes back to 1 um (0.77 uA/V with the ideal Io of the block bench) |
| supply ripple of 1.99 uA/V at fast_hot without the common-gate stages | C_BC of Q1 and Q2 then faces the vdd-referred mirror diodes | the common-gate stages stay, with their gates on the ground-referred node ncg |
| xmgatebias at VSD = 0.08 V against VDSAT = 0.14 V at slow_cold, code 15 | the 8 um gate-stack NMOS put ncg near 1.07 V | gate-stack NMOS 32 um wide, xmgatebias now saturated there |

## Layout of the allpass core

| failure | cause | fix |
|---|---|---|
| LVS did not drop the dummy npn13G2 | the base to emitter link was drawn 10 nm short, because the kit cell's base subcell is mirrored | the cell geometry is read with its transform |
| the integrator reached vss only through the substrate | its ring, emitters and capacitor bottom plate had no metal path to the follower ring | Metal2 straps join the two rings on both sides |
| DRC on metal areas, end caps, a 0.035 um Metal2 space, a 0.195 um Metal3 notch and a TopMetal1 width | 0.3 um via pads, short strips, the c2 bar under a drain strip, a cap tab past the top plate | 0.4 um pads, patches and extensions, the c2 bar lowered, the cascode capacitor moved |
| mirror halves drawn at the generator's minimum width | Tcl integer division of 1/2 | double() in the size arithmetic |
| f_o of 2.245 MHz and a gain error of 0.70 dB at fast_hot with a B A B mirror | a 2 um diode between two 1 um halves differs from them in threshold | A B B A from equal 1 um halves |
| feed and direct nets at 6.4 and 7.8 fF | tracks at 0.2 um spacing | 0.8 um track pitch, 4.8 and 4.6 fF |
| x coupled 1.9 fF to the cascode net | the two capacitor top plates 2.2 um apart | cascode capacitor moved about 6 um away, 0.82 fF |

The extracted wiring exceeds the schematic estimates on every signal net (in 7.2 fF, out 8.3 fF, x 19.2 fF of which about 11 fF is the capacitor's own plate fringe, bias 12.9 fF, feed 4.8 fF, direct 4.6 fF). The phase at 2 f_o of the whole circuit is still 50.5 deg at fast_hot.

## Whole circuit and testbenches

| failure | cause | fix |
|---|---|---|
| f_o of 2.042 MHz at tt with R at 37.6 kOhm | delays, junctions and base currents move the measured crossing from the pole less than the budget assumed | lres trimmed from 36 um to 36.8 um, f_o 1.999 MHz |
| f_o of 1.987 MHz at tt with two units per follower device | the second units add capacitance at the input node | lres trimmed to 36.55 um (38.2 kOhm), f_o 2.000 MHz |
| startup bench stopped with timestep too small at tt and fast_hot | the default truncation check stepped over the moment the chain turns on, and the load transistor then stalled | `.option trtol=1` in the startup bench |
| startup bench stopped with timestep too small at slow_cold and code 15 | while vdd is below about 1.0 V, Q4g saturates and holds the core's bias node near vss, and the core then snaps on within 0.1 us | a 5 ns step in the startup bench, and a project row that runs codes 0 and 15 as well (14.0 us worst, slow_cold and code 0) |
| the loop bench built ptat_source with its default R, 2.2 % off the product | R was trimmed by a parameter on the top-level instance, which the bench that opens the loop did not repeat | the trimmed length is the subcircuit default, and no instance overrides it |
| the planted 1:1 integrator fault aimed at phase_2fo was not caught | the allpass measurement refuses to print figures when the phase never falls through 90 deg, and signoff does not count a missing figure as a catch | the fault is aimed at main_corners, whose fixed 2.0 MHz carrier reads 45 deg on the highpass |
| the code swap of code[0] and code[1] passed tuning_code1 | the swap also turns code 5 into code 6, so the reference moves with it and code 1 reads 6.7 % | the fault is aimed at tuning_code2, which reads -21.5 % |
| every testbench lost its integrator-bias check on the extracted core | the npn units of the drawn core are renamed by the extraction | the benches read Io at the gain cell's Q4g units, which stay schematic |
| the load follower was missing on the extracted core | the extraction brings only the core, not the follower subcircuit that the bench's load uses | the fixtures include the follower cell |
| the planted 1:1 integrator was no longer caught once the core was extracted | the patch changed only the schematic, which the whole-circuit benches no longer simulate | the patch draws the outer Q4 units as dummies in the layout too, and the fault rebuilds the layout |
| the headroom check could not name the devices of the extracted core | they are renumbered X0, X1 and so on | the check is a command testbench that reads every MOS from the netlist signoff supplies |
| the operating point failed at fast_hot after a reset at some codes, in tuning, loop, headroom and bias_fault | the npn arrays of the PTAT cell and B3 start at zero current, and gmin and source stepping stall there. A 1 Tohm to 10 Gohm shunt only moved the failure between codes | a .nodeset on the PTAT mirror gate, the common base and B3 in the fixtures |
| f_o of 1.993 MHz at tt with the core extracted | wiring capacitance on x and the mirror nets | lres retrimmed to 36.35 um (38.0 kOhm), f_o 2.000 MHz |
| the ibias-open case drew 21.6 uA of 25.6 uA | the bench kept the host's 10 MOhm, which still drew 87 nA, and the translinear loop keeps Io at full value for any IB2 above the clamp threshold | the open case now removes the host resistance as well, and draws 8.3 uA |

## Model and datasheet runs

| failure | cause | fix |
|---|---|---|
| the model stopped with "lacks parameters", and vvp printed an operand width mismatch | Icarus 13 miscompiles a case statement on a string | parameter names are matched with an if and else chain |
| at code 5 the model's output started at 1.29 uA and decayed | the model's initial block ran before the testbench drove code, so Io came from an unknown code | the model waits until code is known and stops if it ever turns unknown |
| a parameter file cut in the middle of a number was read as valid | %f accepts a shortened number | the file must end with an end line, and a line with text after its value fails |
| the curves of the datasheet stopped after the first whole-circuit run at three corners | `signoff sim` on the sign-off configuration exits non-zero where a row limited to tt is judged at the other corners | the curves run from benches/datasheet.toml, a configuration without rows, and the plot generator fails on any run, code, sample or figure that is missing |

## Range mode

| failure | cause | fix |
|---|---|---|
| with sections of 1.5 and 2.4 pF on the extracted core, f_o at code 5 in range_low and range_high missed 0.625 and 1.6 times the nominal by +1.17 and -1.54 % at tt | junctions, delays and wiring at x act like a further 0.2 pF that no range switches, so the ratios of the drawn capacitance are not those of the pole | six half sections sized on the extracted core (nominal 4.02 pF, range_high 2.40 pF, range_low 6.62 pF), now +0.20 and -0.12 % |
| the layout script stopped in every via stack after the switches were added | a Tcl procedure named switch replaced the built-in command that the stack helper uses | the procedure has another name |
| f_o at code 5 fell to 1.966 MHz at tt with the redrawn core extracted | the larger capacitor array adds plate fringe and wiring at x | R is not retrimmed. f_o at code 5 sits 1.7 % low, inside main_typical (1.90 to 2.10 MHz), and a retrim to 2.00 MHz would move every in-band setting up by 1.7 % and take about 0.07 deg from the in-band phase at fast_hot, which keeps 0.07 deg above its floor |

## Supply ripple at the high codes

The ripple figures below come from `signoff sim signoff/timephase.toml ripple --corner tt,slow_cold,fast_hot` and from `signoff sim benches/blocks/crossings.toml ripple_path --corner ss_bcs_wcs_1v14_0c` (code 15), with the core extracted unless the entry says schematic.

| failure | cause | fix |
|---|---|---|
| supply ripple to out at code 15 reached 2.81 uA/V at slow_cold and 4.04 uA/V at ss MOS, bcs passives and wcs npn, 1.14 V and 0 C | ripple on Io reached the follower bias and the DC source, which no longer cancel above f_o. benches/blocks/ripple_path.sp, which gives each block a supply of its own, found 1.74 uA/V at out from the PTAT source's supply (I_PTAT itself carries 0.55 uA/V at 1 MHz) and 3.88 uA/V from the core's own supply, most of it the current that the supply drives through Q4g's collector capacitance while the bias node follows vdd | the copies of the bias mirror (follower bias, DC source, gate-stack source) take their gate, biasf, through a 0.3/2 um PMOS resistor into the 1 pF decoupling capacitor. The resistor runs from 0.44 MOhm (slow_cold, code 15) to 0.11 MOhm (fast_hot, code 0), so the pole lies at 0.3 to 1.5 MHz. At the crossing the PTAT part fell to 0.19 and the whole to 2.91 uA/V; at the three corners the worst of codes 5 and 15 fell from 2.81 to 2.00 uA/V (slow_cold) and code 5 to 1.29 to 1.32 uA/V |
| the extracted core keeps 2.00 uA/V at code 15 and slow_cold where its schematic gives 0.85 | biasf is now a node of high impedance, so its capacitance to vss sets a ripple on the copies' VSG. The drawn biasf carries 4.8 fF to vss and the cascode net 9.2 fF; on the schematic 5 fF on biasf added 0.31 uA/V and 10 fF on cascode 0.17 uA/V at slow_cold | left as drawn, 1.0 uA/V under the limit at every corner. A larger decoupling capacitor on biasf would halve the first part, but it does not fit beside the follower without moving the cascode capacitor |
| the filter device at 0.15/1 um broke the Metal1 spacing and area rules inside the kit's device | the kit cell at 0.15 um puts its contacts 0.15 um from the gate contact | 0.3/2 um, the same resistance |
| the start-up testbench at the range_high band end always stopped with no code reaching 4 MHz | the supply was a PWL source at zero at time zero, so the operating points of the band-end search had no supply | the source has a DC value for the operating points, and the transient still starts from zero with uic |
| the start-up testbench read only Io at the gain cell, which no longer shows when the core's copies settle | the gate filter delays the copies by about 0.5 us | the testbench estimates the copies' current from the gate difference across the filter, with the largest gm/I that the devices can have (1/VT at 0 C), and measures the settling of that estimate: 9.2 to 11.1 us at the three corners |

## Drawn blocks and the macro

Figures in this section are from the extracted layouts, by the run named in each entry.

| failure | cause | fix |
|---|---|---|
| gate contact of the 0.15 and 0.2 um PMOS of the PTAT start-up and clamp pull-up within 0.15 um of the source and drain contacts (M1.b) | the kit generator's gate contact bar is wider than a narrow device | the gate contact covers half the gate length (polycov 50), and xms3a and xms3b stay 0.15/40 um |
| M1.d, M2.d and via enclosure errors on the small PTAT devices and on the 0.16 um gate lines | a contact of a small device holds too little metal | Metal1 under every contact, the NMOS strips 0.7 um longer and their ends 0.15 um longer, Metal1 pads under the vias |
| Rppd.c and then EXTB.b on the PTAT resistor | EXTBlock taken from the rppd cell's pSD covered the guard-ring contacts, and one grown from SalBlock and poly left 0.12 um notches between the heads | layout/extblock.py adds one EXTBlock box over each rppd cell after Magic writes the GDS |
| the planted resistor-length fault was not caught once the PTAT source was extracted | the patch changed the schematic's lres, and without a rebuild the drawn legs kept their length | the script reads lres from the schematic, and the fault rebuilds the layout (model_fo reads 1.80 MHz under it) |
| headroom jumped from -45.3 to -523 mV with the PTAT source extracted | extraction renames devices, so the list of triode devices by instance name missed them, and extraction writes drain and source either way round | benches/headroom.py also leaves out devices by the nets on their terminals, with a symmetric diode test. The same rules by net cover the DAC's lower fingers, switches and inverters |
| Magic stopped on the gain cell script with no GDS | the script's own variable top overwrote the cell name that the shared helpers reload after each generated device | the array edges are named ring_* in that script |
| ipull and isense pads of the gain cell were open in LVS | the pad's Metal2 feed passed under its bus without a via | a via stack at the bus |
| every whole-circuit testbench failed on the Q4g probes | the extracted gain cell renames its npn units | benches/fixture.spice reads Io from four npn13G2 units driven at the base and collector voltages of Q4g (1.41847 against 1.41846 uA on the schematic) |
| Magic's extraction of the DAC ran for over 10 minutes | the vss pad's Metal1 stub stopped 0.05 um short of the tap column's Metal1, so the pad sat on floating metal | the stub overlaps the column by 0.3 um, and extraction takes about 1 s |
| 42 pSD.l errors between the DAC's two device rows | a 0.42 um gap between each lower drain and upper source left pSD holes | the upper device shares the lower drain diffusion |
| the macro's LVS refused the schematic | cells/timephase.spice held the estimated wire loads between the blocks, which are ideal elements | the wire loads were removed, and the macro's straps are extracted with it |
| the macro's LVS found iptat and ipull open between the gain cell and the PTAT source | a label centre off the 10 nm grid put the strap via off grid, so its area was cut below the 0.19 um square and Magic wrote no cut | pad centres are rounded to 10 nm |
| the core's vss pad was a net of its own in LVS | the pad was drawn without its drop to the array ring | Metal4 drop from the ring's via stack |
| band_phase_low fell from 49.07 to 48.97 deg at fast_hot, range_high code 5, with all four blocks extracted | the core's pad routes added 1.1 fF on in and 2.1 fF on out, at 0.023 and 0.030 deg per fF there (`signoff sim signoff/allpass_core.toml core_ac --corner fast_hot --at range_high=1` with 3 fF added in the testbench) | a 20 fF capacitor from in to out feeds the signal forward past the node poles, and the row reads 49.13 deg. R retrimmed for 2.00 MHz at tt then gives 49.10 deg |
| `make crossings` stopped on the gain cell at ff MOS, wcs passives, 1.26 V and 85 C with no value | the extracted gain cell's first operating point, at code 0, failed after gmin and source stepping within ngspice's 100 iterations | benches/blocks/gain.sp allows 500 iterations (itl1), and the case reads 1.89 % against 2 % |
| supply ripple to out at code 15 read 3.07 uA/V against 3 uA/V at the crossing of ss MOS, bcs passives and wcs npn, 1.14 V and 0 C, with all four blocks extracted (`make crossings`), against 2.91 uA/V before the blocks were drawn | the core's own supply reached the copies through biasf: its 4.8 fF to vss against the 1 pF decoupling capacitor, and the gate filter's pole at 0.32 to 1.5 MHz. Io at code 15 was 2.7 % higher after R was retrimmed for the drawn blocks | a second 1 pF decoupling capacitor on biasf, 22 x 30.3 um above the cascode capacitor, its top plate joined to the first one's on TopMetal1 down the core's left edge. An ideal 1 pF added in the testbench gave 2.67 uA/V, and drawn it gives 2.78 uA/V, with biasf at 9.05 fF to vss extracted (`signoff sim benches/blocks/crossings.toml ripple --corner ss_bcs_wcs_1v14_0c`). The filter's pole falls to 0.16 to 0.75 MHz |
| the curves of `make plots` came from the whole circuit with the PTAT source, gain cell and DAC from their schematics, which signoff said in its line "Schematic of bias_dac, ptat_source, gain_cell" | benches/datasheet.toml listed the layout of the core alone | it lists the layouts of all four blocks, as signoff/timephase.toml does |
| the whole extracted macro read 48.62 deg at 2 f_o at fast_hot in range_high at code 5, against 49 deg, and band_phase_low read 48.93 and 48.95 deg at two crossings (ss MOS with bcs passives at 1.14 V, at 0 C with wcs npn and at 85 C) | the macro's channel ran in and out beside each other and beside the range tracks to the right edge, adding 17.5 fF on in and 20.3 fF on out, and the 20 fF lead had been sized on the four blocks without the straps | in and out leave to the left edge, 38 and 70 um from their pads and clear of the range tracks, which gave 48.95 deg, and the lead is 40 fF (5.11 um square) with R retrimmed (lres 34.96 um, f_o 1.999 MHz at tt). The macro reads 49.14 deg there (`signoff sim signoff/macro.toml macro_ac --corner fast_hot --at range_high=1`), and signoff/macro.toml holds that setting as the row macro_phase_2fo_high. A lead of 30 fF gave 49.05 deg |
| the whole-circuit ripple testbench gave no value at ss, 1.14 V and 0 C with typical passives in `make crossings`, after the lead grew to 40 fF and R was retrimmed | the operating point failed in the extracted PTAT source from the fixture's starting guess of 0.6 V on its base and on iptat | the guess is 0.65 V, which converges there and gives the same figures at slow_cold and fast_hot in the ac and tuning testbenches |

## Margins at 1.14 V

Figures in this section are from the extracted layouts, by the run named in each entry. The crossing named ss_bcs_wcs_1v14_0c is ss MOS with bcs passives and wcs npn at 1.14 V and 0 C.

| failure | cause | fix |
|---|---|---|
| supply ripple to out at code 15 in range_low read 3.63 uA/V at ss_bcs_wcs_1v14_0c, 2.08 at 1.17 V and 1.62 at 1.20 V (`signoff sim benches/blocks/crossings.toml ripple --corner ss_bcs_wcs_1v14_0c --at vdd=1.14,1.17,1.20,1.26`) | xmgatebias, the PMOS copy that feeds the common-gate bias stack, was 62 mV into triode. The drawn stack NMOS was 8 fingers of 4 um, whose narrow-width threshold needs 55 mV more VGS than the one 32 um device of the schematic. ncg, and with it the follower collectors and the cascode replica current, then followed vdd | xmgatebias carries Io/2 beside a dummy, and the stack NMOS is 16 devices of 8/0.8 um, written one a device in the schematic. The ripple fell to 1.63 uA/V (1.58 at 1.20 V), all from 10 kHz to 20 MHz, and xmgatebias keeps +23 mV on the schematic there |
| the remaining in-band ripple came through the cascode gates, 20 mV/V on nb at 1 MHz | xmgatebias feeds the stack from vdd without a cascode, and the cascode gates took the replica's voltage directly | the cascode gates take the replica's voltage through a filter into their capacitor to vdd. 10 kHz to 10 MHz then reads 0.96 uA/V at the crossing |
| LVS of the core found the replica net shorted to vss | the replica's Metal3 line ran through the Metal3 pads of the gate-filter gate stacks on vss | the line runs at 10.9 um, clear of the stacks |
| the macro's LVS found vdd and vss shorted, with the core alone clean | the replica sinks' Metal3 line along y_queue had been extended under the bottom pads, where the macro's Metal3 stubs and vias land | the line goes on from unit 3 to x_sinks on Metal5 |
| start-up at 1.14 V and 0 C took 20.22 and 20.33 us at two crossings and 19.22 us at slow_cold, code 15, against 20 us (design review) | the first cascode filter was a PMOS with its gate on vss. The replica sits only 0.4 V above vss there, so the PMOS stayed below threshold at 36 to 111 MOhm and the cascode node settled slowly | two NMOS of 0.3/10 um in series with their gates on vdd, 0.36 to 1.0 MOhm over the corners and crossings on the schematic, a pole of 0.3 to 0.9 MHz with the 0.5 pF capacitor. Start-up reads 14.9 us at slow_cold, code 15 |
| the whole macro read 48.93 deg at 2 f_o in range_high at ss_bcs_wcs_1v14_0c and 48.96 deg at ss_bcs_1v14_85c (`signoff sim benches/blocks/macro_crossings.toml macro_tuning`) | range_high raises f_o/Io by 1.6, and the node poles' excess phase with it, while the 40 fF lead acts the same in every range | a second lead of 7 x 8 um (about 85 fF) is switched from lead_high to out in range_high. On the schematic 40, 80 and 100 fF gave +0.24, +0.50 and +0.57 deg at that crossing, and the in-band gain error in range_high rose from 0.18 to 0.39 dB at fast_hot with 100 fF |
| with the switch's gate on high_n, the supply ripple at 20 MHz rose by 0.32 uA/V in the nominal range and range_low (`signoff sim signoff/timephase.toml ripple --corner slow_cold`) | high_n sits on vdd there, and the off PMOS's gate capacitance to its well on out and to lead_high brought vdd into out and, through the lead, into in | the gate moves between a quiet level and vss: a small inverter on range_high drives it |
| with that inverter between ncg and vss, the tuning testbench's operating point failed at 4 to 7 of the 48 settings at slow_cold | the off switch held lead_high only through junction leakage, a floating node for the operating point | the inverter runs between out and vss, so the off switch sits at VSG = 0 and its leakage holds lead_high at out's DC. All 48 settings converge at the three corners and at four crossings on the schematic |
| f_o at code 5 in range_high read -8.6, -7.1 and -6.2 % against 1.6 times the nominal at fast_hot, tt and slow_cold (`signoff sim signoff/timephase.toml tuning`) | the switched lead lowers f_o in range_high only | the fixed section c0 is 26.88 um square (from 28.2) and the first switched section c1 24.72 um (from 23.2), which keeps the nominal and range_low capacitance. The ratio reads -1.42, +0.38 and +1.51 % |
| the core's out carried 1.40 fF to vdd, against 0.75 fF before the cascode filter moved, and the ripple at 20 MHz rose by 0.1 uA/V | the new filter's gate line on vdd ran on Metal4 beside the out pad's drop and under the out line | the gate line goes to the well tap on the left on Metal3, the out line has a Metal2 shield on vss over the filter, and the switch reaches out on Metal5 at 11.7 um. out to vdd reads 1.18 fF |
| with the NMOS pair alone as cascode filter, the supply current peaked at 2.41 times its value during the 10 us IB2 ramp at fast_hot, against 2 (`signoff run signoff/timephase.toml`, row bias_ramp_fast) | when the core snaps on as the clamp lets go, the replica falls at once while the pair, at 0.4 MOhm, lets the cascode gates lag. The diode-side cascodes then starve, the bias diode pulls biasf low, and the copies overshoot. A slower pair made it worse (2.64 and 2.73 with 20 and 40 um devices, schematic) | the 0.3/2 um PMOS with its gate on vss is back, in parallel with the pair. It conducts hard while the nodes sit high and lets the cascode gates follow the replica. The ratio reads 1.13 to 1.56 over the corners, and start-up 13.35 us at slow_cold |
| both range pins high switched the second lead in at the nominal capacitance, so f_o at code 5 fell by 4.2 % at tt (design review) | the lead's driver took range_high alone, while the integrator treats both pins high as the nominal range | the driver takes lead_on, a nor of range_low and high_n in the inverter's well, which sits on vss outside range_high. Both pins high read 1.983 against 1.992 MHz at code 5 at tt |
| the whole macro's operating point failed at 3 of the 16 codes of range_high at ss MOS, 1.14 V and 85 C, and the testbench's bias check passed on the previous code's current (design review) | the macro's testbenches had no starting guess for the PTAT cell, which the whole-circuit fixture gives | benches/macro_tuning.sp and benches/macro_ac.sp carry the guess by the flat macro's net names, and the supply current is set to -1 before each operating point |
| the release run of signoff/timephase.toml lost the operating point in the band-end search at tt (ripple and startup testbenches), and a 1 TOhm shunt on every node moved the failure to the drift testbench at slow_cold | outside range_high, lead_high was held only by the off switch's leakage, 4.4 pS at ss and 0 C. A 1 GOhm resistor from lead_high to out, added to the extracted netlists of both failing runs, cured both | xleadshort, a 0.3/0.13 um PMOS in the switch's well with its gate on lead_on, shorts the capacitor outside range_high. in reaches it on Metal5 from the capacitor's bottom plate. Drift at slow_cold and ripple and start-up at tt converge, and the whole macro keeps 49.12 deg at ss_bcs_wcs_1v14_0c |
| after the short switch was added, the core testbench of signoff/allpass_core.toml stopped at fast_hot, and at ff MOS, wcs passives and bcs npn at 1.26 V and 85 C in `make crossings`, on a singular matrix in the load follower | the operating point from zero sat on a knife's edge, and a 1 GOhm resistor added at any of eight core nodes let it converge | benches/blocks/core_ac.sp sets a starting guess of 0.65 V at in and at the load's input, one VBE up like the fixture's guess for the PTAT cell |
| the whole-circuit tuning testbench lost its operating point in the gain cell at one setting at ff MOS, 1.14 V and 85 C in the crossings, and with a 1 TOhm shunt on every node added to the fixture it failed instead at six settings at ss MOS, 1.14 V and 85 C | the operating points from zero of the gain cell and the PTAT source sit close to a singular matrix at the hot crossings, and small changes move the failure between settings | the fixture sets gmin to 1e-13, which converged at both crossings with every setting, and the crossings and the sign-off were run again with it |

## Attempts on unmet limits

headroom (smallest VDS - VDSAT of every MOS meant to saturate, at codes 0, 5 and 15, at least 50 mV at every corner). VDSAT is the PSP model's vdss.

| attempt | design | worst margin | run |
|---|---|---|---|
| 1 | first cut: replica PMOS 0.3/1 um, gate-stack NMOS 8/0.4 um, cascodes 1/0.2 um | -121 mV, fast_hot, code 15, diode-side cascode of the direct mirror. slow_cold: xmgatebias at -60 mV, code 15 | `signoff sim signoff/timephase.toml headroom`, each corner, schematic |
| 2 | replica 0.3/0.5 um, gate-stack NMOS 32/0.4 um | -36 mV, fast_hot, code 0, diode-side main device of the direct mirror. With the bias-chain arrays and the core extracted, -45.5 mV at slow_cold, code 15 | as above, and `signoff run signoff/timephase.toml` |
| 3 | as 2 with replica 0.3/0.3 um, cascodes 8/0.2 um in four fingers and the direct mirror at L = 0.4 um | +1 mV (core alone with a bench bias), but supply ripple rose to 2.0 to 2.2 uA/V and the phase at 2 f_o at fast_hot fell to 50.0 deg | core bench with the bias from a bench current, each corner, schematic |
| 4 | as 2 with the range sections and the gate filter, and the direct mirror's input side a plain diode of 2/0.2 um with no cascode, so that it no longer shares one VSG with a cascode | -34.5 mV at fast_hot, code 0 (schematic), but the diode at VSD = VSG and the copy near 0.2 V carry different currents, so the gain error reached 1.9 to 3.0 dB and f_o moved by 28 % | `signoff sim signoff/timephase.toml headroom --schematic` and `signoff sim signoff/allpass_core.toml core_ac --schematic --at iscale=0.5,1,2`, each corner |

Attempt 2 is the design, with the common-gate bias stack later reworked for its margin at 1.14 V (section Margins at 1.14 V). That rework left the stack's devices above 50 mV, and the row now reads -35.5 mV at slow_cold, code 0, on the DC source's main device, with all four blocks extracted (`signoff run signoff/timephase.toml`), where it read -48.0 mV at code 15 on xmgatebias before. Attempt 3 spent half the ripple margin and most of the phase margin on a project row, and it was reverted. Attempt 4 broke the direct path's gain and was not kept. On the diode side of an LV-cascoded mirror the main device and the cascode share the main device's VSG, so both keep 50 mV only while VSG - VDSAT(main) - VDSAT(cascode) exceeds 100 mV. At fast_hot the sg13_lv_pmos mirrors give VSG = 0.31 V at code 0 against VDSAT of 0.145 V and 0.14 to 0.16 V, a window of -75 to -95 mV. Raising VSG by a lower W/L takes the diode nodes below the common-gate stages' headroom at slow_cold, where VSG already reaches 0.53 V at code 15. The row carries out_of_reach with attempts 2, 3 and 4 as records in doc/attempts/, and it stays on the pending list with its figure.

main_mismatch (phase at the 2.0 MHz carrier within 65 to 115 deg in every one of 30 samples at tt).

| attempt | design | 30 samples | run |
|---|---|---|---|
| 1 | unit arrays in the bias chain (chain Io sigma 7.4 %) | 62.7 to 138.4 deg, 3 outside | `signoff sim signoff/timephase.toml tran --corner tt`, schematic core with wire loads |
| 2 | as 1, with the core extracted | 62.6 to 113.4 deg, 2 outside | `signoff run signoff/timephase.toml`, extracted core |
| 3 | as 1, with the bias, DC and feed mirrors at 4/0.8 um (four times the area) | 60.6 to 110.1 deg, 1 outside, against 62.1 to 123.5 deg and 3 outside for the same bench with the committed mirrors | tran on the core schematic without wire loads |

Attempt 2 is the design. Attempt 3 raised the nominal gain error at tt from 0.09 to 0.41 dB, because the larger feed mirror delays the integrator path, and it was not kept. The spread comes from the same path-gain mismatch as gain_flatness_mismatch: a gain error 2 delta between the paths moves the 90 deg crossing by about delta, and with the chain ideal about 3 % of samples still fall outside. With the range sections and the gate filter the same run gives 64.5 to 108.5 deg with 1 sample outside, since the added devices change the random draws. The row carries out_of_reach with its three attempts as records in doc/attempts/, and it stays on the pending list with its figure.

gain_flatness_mismatch (largest gain error over f_o/20 to 5 f_o at code 5, every one of 30 samples within 0.8 dB).

| attempt | design | worst of 30 samples | run |
|---|---|---|---|
| 1 | one unit per follower device, Q3 two units, Q4 four, 1:1 LV-cascoded mirrors at W L = 0.8 um2 | 5.71 dB at tt in the first cut, 7.63 dB in the rerun (28 of 30 outside) | `signoff sim signoff/timephase.toml ac --corner tt`, schematic |
| 2 | two units per follower device, as in the timephase architecture (section Budgets, Mismatch) | 4.05 dB in the first cut, 3.85 dB in the rerun (24 of 30 outside) | as above |
| 3 | as 2, with Q3 four units and Q4 eight | 3.74 dB in the first cut, 3.72 dB in the rerun (24 of 30 outside), phase at 2 f_o 0.2 deg lower | as above |

Attempt 2 is the design. Each attempt is kept in doc/attempts/ with its design, its command and the 30 values of the rerun, which was made on the circuit with the replica of headroom attempt 2. Note that added instances change the random draws, so a comparison of single samples is indicative only.

The kit's npn13G2 mismatch model draws a 10 % area deviation for each instance, whatever its size, so only parallel unit instances average it. The low-frequency gain error is 2e1 - e0 - e2 + 2(e4 - e3) plus the mirror terms, which gives a sigma near 30 % with single follower units and near 25 % with two, against the 9 % that 0.8 dB allows in every one of 30 samples. Even infinite npn arrays leave the PMOS mirror terms near 8 %, so the row stays out of reach for this architecture, as the mismatch budget of the timephase architecture predicted.

phase_2fo_codes (stretch, phase at 2 f_o within 51 to 55 deg at codes 0, 5 and 15 of the nominal range, at every corner). The core alone loses 1.8 to 2.6 deg against the ideal 53.13 deg, and in range_high the whole circuit with the core extracted loses about 1.1 deg more than in the nominal range at the same f_o at fast_hot, because Io is 1.6 times lower there for the same pole. The figures below are from `signoff sim signoff/allpass_core.toml core_ac --schematic --corner fast_hot,tt --at iscale=0.5,1,2` (the core alone with its bias from the bench at the currents of codes 0, 5 and 15), against 50.52 to 51.31 deg for the committed core.

| attempt | design | phase at 2 f_o, fast_hot, iscale 2 | cost |
|---|---|---|---|
| 1 | direct mirror at 1/0.2 um, 1/0.13 um or 2/0.13 um in place of 2/0.2 um | +0.12, +0.23 and +0.14 deg | 1.75 times the mismatch sigma of the direct mirror at 1/0.13 um |
| 2 | direct-path common-gate NMOS at L = 0.13 um | +0.01 deg | none |
| 3 | a 50 or 100 fF capacitor from in to out, a lead on the direct path | +0.39 and +0.79 deg | f_o 2 to 8 % lower and the gain error up to 0.32 and 0.60 dB at iscale 2 |

With the bench's 30 fF source capacitance removed the phase rose by 0.51 deg, and with an ideal load in place of the next stage's follower by 0.54 deg, so the node poles at in and out, set by the specified source and load and by the follower and Q4 arrays, carry most of the excess, and the direct mirror only 0.1 to 0.2 deg. No attempt was kept for this row, since each buys a fraction of a degree with mismatch, gain flatness or f_o. A lead of 40 fF, a smaller attempt 3, was kept later for the binding row band_phase_low, when the pad routes of the drawn blocks and then the macro's straps had taken it below 49 deg (section Drawn blocks and the macro). With all four blocks extracted and the lead in place, `signoff run signoff/timephase.toml` reads 50.07 deg for this row at fast_hot and code 15, and band_phase_low holds with 0.28 deg to spare on the four blocks and 0.14 deg on the whole macro. The stretch row stays on the pending list with its figure.

section_ripple_20meg (the section's supply ripple at 20 MHz at most 1.3 uA/V, over code 5, code 15, code 15 in range_low and the two band ends, at every corner). The figures are the worst of the three corners, always slow_cold at code 15 in range_low, from `signoff sim signoff/timephase.toml ripple --corner tt,slow_cold,fast_hot` with all four blocks extracted.

| attempt | design | ripple at 20 MHz | cost |
|---|---|---|---|
| 1 | the common-gate bias stack given its margin at 1.14 V, and the cascode gates filtered, against 1.52 uA/V before | 1.38 uA/V | none |
| 2 | the range_high lead's switch with its gate between a quiet level and vss rather than on high_n (1.70 uA/V), and lead_high run on Metal5 clear of the mirror row | 1.50 uA/V | the lead itself, at 85 fF, adds its route and switch to in and out |
| 3 | the cascode filter's gate line on vdd moved away from the out pad's drop, a Metal2 shield on vss under the out line over the filter, and the switch's out connection on Metal5 | 1.52 uA/V, with the NMOS pair and the PMOS in parallel of the final filter | none |

None of the attempts reaches 1.3 uA/V, and the row stays on the pending list with 1.52 uA/V. The floor is capacitive feed-through from nodes that follow vdd into in and out. On the extracted core at slow_cold, removing out's 1.29 fF to vdd from the netlist lowered the figure by 0.14 uA/V and lead_high's 0.63 fF by 0.06 uA/V, about 0.1 uA/V per fF, so 2 fF would have to go. The rest, from the PMOS drains on in and out in their wells and from the nets decoupled to vdd beside them, was not split further.

