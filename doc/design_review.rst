..
   ===========================================================================
   design_review.rst    failing cases of the plan and their fixes
   ===========================================================================

==================
JEML Design Review
==================

1. Failing Cases
================

The first review of the library plan had seven findings, and a second review
of the plan gave four failing cases. Each is listed below with its severity,
its fix and the test or run that covers it. The first seven rows are the
findings of the first review in order, and the last four are the cases of the
second. Where the covering part is not built yet, the row names its key in
signoff/pending.

+----------------------------------------+----------+--------------------------------------+----------------------------------------+
| Failing case                           | Severity | Fix or reason for none               | Test or run that covers it             |
+========================================+==========+======================================+========================================+
| ecl_and2_1 broke the powered Vce       | high     | Every lower-level collector sits one | Vce bench vce_and2 of ecl_and2_1,      |
| limit. The collector of the B_N        |          | Vbe below VCC, on an upper pair or   | powered, over the four input states:   |
| transistor sat on Y, so with A = B = 1 |          | on a dummy HBT with its base at VCC. | rows and2_vce_* at tt, ss and cold in  |
| it was off at Vbe(EF) + Vbe, simulated |          | The headroom table has a row for the | signoff/ecl.toml, and at hot in        |
| at 1.74 V cold, 1.68 V tt and 1.48 V   |          | dummy.                               | signoff/ecl_corners.toml.              |
| hot. Rser cannot help an off device.   |          |                                      |                                        |
+----------------------------------------+----------+--------------------------------------+----------------------------------------+
| ecl_efls_1 could not drive             | high     | ecl_efls_1 drives light loads only   | Load bench of ecl_efls_1 at 50 fF,     |
| ecl_term50_1, its only allowed load.   |          | (block ports, no DC load, 50 fF at   | standby bench on ecl_chain4 with PD    |
| An Nx = 1 follower at 0.3 mA gave 145  |          | most). ecl_term50_1 is an input      | asserted (pending:                     |
| to 176 mV of swing into 50 Ω, and with |          | termination. A 50 Ω output driver is | jeml:cell:ecl_efls_1,                  |
| PD asserted the followers still drew   |          | a later cell with its own tail.      | jeml:bench:standby).                   |
| milliamperes through the termination,  |          | Standby is also measured on the      |                                        |
| past the standby limit.                |          | extracted ecl_chain4.                |                                        |
+----------------------------------------+----------+--------------------------------------+----------------------------------------+
| ecl_or3_1 had no high-side noise       | high     | Vs raised to 400 mV. The on-state    | Noise-margin bench of ecl_or3_1 at tt  |
| margin at ss with a 300 mV swing. With |          | Vce of the upper pair then falls to  | and ss, Vce bench at hot (pending:     |
| one input switched and an Nx = 2       |          | 0.36 V at hot, which is listed as    | jeml:cell:ecl_or3_1).                  |
| reference the margin was 0.2 to 0.4 mV |          | the design exception.                |                                        |
| against a sheet of 22.0 mV, and no     |          |                                      |                                        |
| integer reference size gave a positive |          |                                      |                                        |
| margin on both sides.                  |          |                                      |                                        |
+----------------------------------------+----------+--------------------------------------+----------------------------------------+
| The noise-margin comparison could      | high     | The budget sheet adds the emitter    | Noise-margin comparison on every cell, |
| neither pass a clean cell nor catch    |          | and base resistance term of "Noise   | and the fault entry for ecl_or3_1 with |
| the planted fault. Equation (15)       |          | Issues in the ECL Circuit Family,    | its reference at Nx = 1 (pending:      |
| leaves out re (28.5 Ω at Nx = 1), and  |          | section 3.3.1.3" per corner. NM_H    | jeml:tool:noise_margin,                |
| a plain pair measured 46 mV at tt and  |          | and NM_L are compared separately     | jeml:fault:or3_reference_nx1).         |
| 25 mV at ss against 63 and 46 mV. The  |          | against the L0 levels with a 5 mV    |                                        |
| largest square moved only 2.8 mV (tt)  |          | tolerance, and the fault then shows  |                                        |
| and 4.4 mV (ss) under the Nx = 1       |          | as vT ln 2 on NM_L. Every clean side |                                        |
| reference fault.                       |          | must pass before the fault is        |                                        |
|                                        |          | claimed.                             |                                        |
+----------------------------------------+----------+--------------------------------------+----------------------------------------+
| The powered Vce limit failed in        | medium   | Separate limits for the powered,     | Rows row_vce_max and                   |
| power-down. With VCS clamped to VEE    |          | powered-down and release states,     | row_vce_powered_down with their cold   |
| the current-source collectors floated  |          | given in doc/spec.rst, section 3.    | and hot rows, and row_release_hot, on  |
| to 1.6 to 2.45 V, and during a slow    |          |                                      | the bias_cycle bench (ecl_bias_1 with  |
| release some sources conducted 38 to   |          |                                      | ecl_buf_1) in both sign-off            |
| 95 µA at 1.6 to 1.9 V.                 |          |                                      | configurations.                        |
+----------------------------------------+----------+--------------------------------------+----------------------------------------+
| A hot corner in the library            | medium   | The library configuration keeps tt   | signoff/ecl.toml holds tt and ss, with |
| configuration would need Liberty at    |          | and ss, and cold is ss at 0 °C       | the cold rows through ``at``. The hot  |
| hot for every cell. That Liberty is    |          | through ``at``. Hot rows go to a     | rows are in signoff/ecl_corners.toml,  |
| not made, so sign-off could never      |          | second configuration without         | which has no Liberty. CI runs both     |
| pass, and making it would push CI past |          | Liberty.                             | configurations whole.                  |
| its time limit.                        |          |                                      |                                        |
+----------------------------------------+----------+--------------------------------------+----------------------------------------+
| The CI budget summed to exactly 60     | high     | The run is budgeted in core-minutes  | .ci/run prints the time of each step.  |
| minutes on 8 cores, and                |          | for two cores with 30 % slack (84    |                                        |
| characterisation alone needed about 48 |          | core-minutes), with 5 × 5 delay      |                                        |
| minutes on 2 cores.                    |          | tables and 3 × 3 constraint tables   |                                        |
|                                        |          | searched by secant.                  |                                        |
+----------------------------------------+----------+--------------------------------------+----------------------------------------+
| ecl_bias_1 had no rated row load, so   | medium   | The rated load per ecl_bias_1 is     | pending: jeml:spec:bias_row_load       |
| its limits passed on a short row and   |          | stated in doc/spec.rst, section 7.1. |                                        |
| failed on a long one. A 1 mm row of 40 |          |                                      |                                        |
| ecl_div2_1 drops about 11 mV on VCS.   |          |                                      |                                        |
+----------------------------------------+----------+--------------------------------------+----------------------------------------+
| An AC-coupled input on ecl_term50_1    | medium   | VT is held near VCC − Vs / 2 by a    | pending:                               |
| had no DC bias, and the common mode of |          | divider inside the cell. The rule is | jeml:cell:ecl_term50_1:ac_bias         |
| the buffer behind it drifted down.     |          | in doc/spec.rst, section 12.         |                                        |
+----------------------------------------+----------+--------------------------------------+----------------------------------------+
| No filler cell carried the bias track  | high     | Filler cells of 1, 2, 4 and 8 sites  | pending: jeml:cell:ecl_fill_1. The LVS |
| across placement gaps, which would     |          | and a routed-block LVS rule, given   | rule runs in the lvs item of signoff's |
| leave VCS and VREF broken in a routed  |          | in doc/spec.rst, section 8.1.        | routed check, which takes one VCS and  |
| row.                                   |          |                                      | one VREF net a row from the block's    |
|                                        |          |                                      | DEF (make block).                      |
+----------------------------------------+----------+--------------------------------------+----------------------------------------+
| No cell supplied a constant L0 low. An | high     | Tie cell ecl_tie_1 and the rule that | Stretch row case_input_at_vee of       |
| input tied to VEE instead broke the    |          | inputs are never tied to VEE, given  | signoff/ecl.toml, printed on every     |
| reverse-Vbe limit while the logic      |          | in doc/spec.rst, section 5.1. The    | run: 1.646 V at tt and 1.595 V at ss   |
| still looked right.                    |          | Vce bench now also reports the       | (signoff sim of bench                  |
|                                        |          | largest reverse Vbe (rows            | case_input_at_vee, 2026-12-19 build),  |
|                                        |          | buf_reverse_vbe and                  | with the swing still 0.400 V. Pending: |
|                                        |          | buf_reverse_vbe_cold).               | jeml:cell:ecl_tie_1                    |
+----------------------------------------+----------+--------------------------------------+----------------------------------------+


2. Emitter Bleed of the Latch Core
==================================

A review of the bleed chain between the latch core's emitter buses
(doc/spec.rst, section 10.1), given the plan and the specification, worked
cases through it by hand and in its own ngspice runs on the extracted
ecl_latch_1 and ecl_div2_1 at tt, ss, cold and hot.
It found one medium and two low failing cases, listed below. The opening
edge's history was worked at five times of D before the edge (0.2 to 20 ns),
and CK to Q spread by 0.02 ps or less at tt and ss. D toggling at 10 to
30 GHz during the hold, the transparent noise margin, breakdown and the
top toggle rate passed.

+----------------------------------------+----------+--------------------------------------+----------------------------------------+
| Failing case                           | Severity | Fix or reason for none               | Test or run that covers it             |
+========================================+==========+======================================+========================================+
| The swing band of section 4.1 is       | medium   | None yet. The band is worked from    | Rows latch_swing, latch_swing_cold,    |
| worked at V_R 3 % under 250 mV with no |          | the component tolerances alone and   | div2_swing and div2_swing_cold read    |
| bleed term. Holding with D the other   |          | sits at its own lower edge, so any   | the holding states at the fixture's    |
| way, the swing loses 2 · I_B · Rc (9.4 |          | bleed puts the worst case under it,  | V_R. The worst case stands open as     |
| to 12.3 mV against a chain left out)   |          | and lowering the band would ease a   | jeml:spec:holding_swing in             |
| reaches 385 mV once V_R is 2.2 % (hot) |          | row. A smaller I_B narrows the gap   | signoff/pending.                       |
| to 2.7 % (tt) under nominal, where the |          | without closing it. The row stands   |                                        |
| band assumes 3 %.                      |          | open until the band, the V_R limit   |                                        |
|                                        |          | or the bleed is settled.             |                                        |
+----------------------------------------+----------+--------------------------------------+----------------------------------------+
| The idle pair's device that carries    | low      | Its Vbc is Vs, as for any upper      | vce_latch and vce_div2 run vce.tcl     |
| I_B with its collector on the low      |          | device that is on, so it takes no    | with -feed. The own tests              |
| output has Vce = Vbe(I_B) − Vs, 0.19 V |          | new stress. vce.tcl counts an upper  | vce/fed-idle-pair-is-off and           |
| (hot) to 0.35 V (cold), under the      |          | device as off wherever the clock     | latch_bench/on-by-vbe-is-on-by-current |
| on-state figures of section 6, and     |          | transistor under it is off (-feed),  | hold the classification to the         |
| the 0.6 V threshold classed it as on   |          | as the collector currents say, and   | collector currents at tt, ss and cold. |
| at ss and off at hot.                  |          | section 10.1 states the figure.      |                                        |
+----------------------------------------+----------+--------------------------------------+----------------------------------------+
| The noise budget has no term for the   | low      | The budget sheet of the noise-margin | pending: jeml:tool:noise_margin        |
| holding levels, which move by I_B · Rc |          | tool takes an I_B · Rc term per side |                                        |
| per side (5.0 to 7.9 mV), 7 to 12 % of |          | for every cell that places the latch |                                        |
| the budget.                            |          | core.                                |                                        |
+----------------------------------------+----------+--------------------------------------+----------------------------------------+

3. AND/NAND Gate
================

A review of ecl_and2_1 as built, given the plan, its review and the issue
that asked for the cell, worked cases through it in its own ngspice runs on
the extracted ecl_and2_1 and ecl_bias_1 at tt, ss, cold and hot. It found one
medium and four low failing cases, listed below. Breakdown over the four
input states and four corners (largest powered Vce 1.263 V at hot), the
dummy at hot (0.357 V on), PD assertion and release at hot, standby, fan-out
of eight, inputs held at VCC by a powered-down row, and the edge's history
(B to Y spread 0.5 ps over 0.2 to 20 ns of B held still, thermal) passed.

+----------------------------------------+----------+--------------------------------------+----------------------------------------+
| Failing case                           | Severity | Fix or reason for none               | Test or run that covers it             |
+========================================+==========+======================================+========================================+
| The bleed of the lower core lands on Y | medium   | None yet. A chain of about 100 kΩ    | pending: jeml:tool:noise_margin (the   |
| through the dummy near V_IH of A, so   |          | (1.6 µA) cut the loss to 1.8 mV in   | bleed term per side for every cell     |
| the high-side noise margin of A to Y   |          | the review's run, but the chain is   | that places the lower core) and        |
| is 84.4 mV against 91.9 mV with the    |          | the latch's as well, where section   | jeml:spec:holding_swing.               |
| chain left out at tt (61.0 against     |          | 10.1 of the spec sets its size for   |                                        |
| 68.6 mV at ss), past the plan's 5 mV   |          | the opening edge, so the size is     |                                        |
| tolerance. B to Y loses 2.7 to 3.1 mV. |          | settled with the holding-swing row.  |                                        |
| Y high moves by up to 6 mV with the    |          | The budget sheet takes the term from |                                        |
| input state.                           |          | the cell.                            |                                        |
+----------------------------------------+----------+--------------------------------------+----------------------------------------+
| The idle dummy (A = 0, B = 1) and the  | low      | They carry only the bleed with Vbc = | Rows and2_vce_* of signoff/ecl.toml    |
| idle upper device (A = 0, B = 0) stand |          | Vs, as the idle upper pair of the    | and signoff/ecl_corners.toml; vce.tcl  |
| at Vbe(I_B) − Vs, 0.19 V at hot to     |          | latch does, so they take no new      | counts them off with -feed. The spec,  |
| 0.35 V at cold, under the dummy's row  |          | stress. Both are stated exceptions,  | section 6.1, gives the figures.        |
| of the headroom table.                 |          | and the spec states the figure.      |                                        |
+----------------------------------------+----------+--------------------------------------+----------------------------------------+
| The two-level tail dips to 0.222 V Vce | low      | None. The dip lasts the input        | Not benched: the Vce benches are DC.   |
| at cold during each B crossing (tail   |          | crossing, as in every two-level      | The B to Y delay at cold was 15.4 to   |
| current −6 %), and to 0.05 V with both |          | cell, and B to Y moved by under      | 15.8 ps in the review's run.           |
| B pins held low, an illegal state.     |          | 0.5 ps. Both B pins low is not a     |                                        |
|                                        |          | legal input.                         |                                        |
+----------------------------------------+----------+--------------------------------------+----------------------------------------+
| An input tied to VEE puts 1.65 V (tt)  | low      | Section 5.1 of the spec forbids      | pending: jeml:cell:ecl_tie_1           |
| to 1.86 V (hot) of reverse Vbe on the  |          | inputs tied to VEE or VCC and takes  |                                        |
| upper device, past BVEBO. This holds   |          | constants from the tie cell.         |                                        |
| for every cell of the library.         |          |                                      |                                        |
+----------------------------------------+----------+--------------------------------------+----------------------------------------+
| VREF was 5.1 mV under VCC − 200 mV at  | low      | None. The bias rows hold VREF to the | Row bias_vref_error of                 |
| tt in the review's benches, which load |          | middle of a drawn buffer's swing     | signoff/ecl.toml and                   |
| the VREF track with base currents      |          | (408 mV at tt), not to the nominal   | bias_vref_error_hot of                 |
| only.                                  |          | 400 mV. The CI run of e1c27f8 read   | signoff/ecl_corners.toml.              |
|                                        |          | −1.03 mV at tt and 1.47 mV at ss.    |                                        |
+----------------------------------------+----------+--------------------------------------+----------------------------------------+

4. Conditions of Use
====================

Ordinary uses that the documents left open were worked through on the
extracted cells, and gave the case below.

+----------------------------------------+----------+--------------------------------------+----------------------------------------+
| Failing case                           | Severity | Fix or reason for none               | Test or run that covers it             |
+========================================+==========+======================================+========================================+
| Clocks slower than 0.160 ns or sines   | low      | Stated in the spec, sections 2, 7.1  | Not benched.                           |
| under 1 GHz toggle ecl_div2_1 twice, a |          | and 11.2.                            |                                        |
| capacitor on VCS makes the bias loop   |          |                                      |                                        |
| oscillate, and mismatched dies miss    |          |                                      |                                        |
| figures.                               |          |                                      |                                        |
+----------------------------------------+----------+--------------------------------------+----------------------------------------+
