# NASIC

NASIC is a capacitance-to-digital converter IP in IHP SG13G2 (sg13_lv devices) for the sensor die of a wirelessly powered intraocular pressure implant. It turns the difference ΔC = Cx − Cr between a MEMS pressure capacitor and a sealed reference, about 6 pF each, into a ±1 bitstream Y whose mean is ΔC/Cs with Cs = 250 fF, over 0 to 42 fF (0 to 70 mmHg above ambient). It runs from a rectified 0.5 to 0.6 V supply at 3200 conversions per second and is designed for under 80 nW.

The converter is a second-order switched-capacitor delta-sigma modulator. Both integrators use a two-transistor inverter in deep subthreshold as the amplifier, with correlated double sampling taken at the held integrator state on a hold capacitor of one tenth of the integration capacitor. A replica bias loop sets the inverter currents from IREF and gives the virtual-ground level VXB, with no device stacked in series with the inverter pair.

```
            ER ─┤├─ Cr ─┐                      ┌──────────── y ◄─────────────┐
 sensor     EX ─┤├─ Cx ─┴─ COM ─┬─► sj1A ─[ INT1 A ]─ V1A ─┐                 │
                                └─► sj1B ─[ INT1 B ]─ V1B ─┴─[ INT2 ]─ V2 ─[ COMP ]─► Y
 test pair   (TM=1) Ctr, Ctx ── TCOM ─┘     ▲ Cs A/B (±y)      bilinear      ▲
                                            │                  C3, C4        │
 IREF, VCM ──► [ BIAS replica loop ] ─ VBN, VXB ──► every amplifier          │
 CLK, RST_N, TM ─► [ SEQ logic ] ◄─► [ CLKGEN gap ramps, switch buffers ] ──┘
```

## Pins

| Pin | Direction | Condition |
|---|---|---|
| VDD, VSS | supply | VDD 0.5 to 0.6 V above VSS, from the rectifier |
| CLK | input | 12.8 kHz, four times the conversion rate. Each CLK period is one phase. |
| RST_N | input | Hold low for at least 2 ms after VDD reaches 0.5 V, the specification's bias start-up limit, and discard the first eight conversions after its release, as the benches do. |
| TM | input | Static. High connects the on-chip test pair in place of the sensor pads, and a change of TM is a two-conversion reset. |
| IREF | bias input | 5 nA drawn out of the pin to VSS. The pin sits at VXB, a PMOS gate-source voltage under VDD. |
| VCM | input | VDD/2 from a source that holds its level while it sinks the return current of the sensor plates |
| ER, EX | output | Excitation of the far plates of Cr and Cx |
| COM | input | Common plate of the sensor pair |
| Y | output | Bitstream, one bit a conversion, high for +1 |

A release of RST_N before the bias has settled can leave both first integrators at ground with Y at +1 for many conversions at ss_cold. A reference that pushes current into IREF, as many bias inputs expect, leaves VXB at VDD and nothing biased. Every bench with the bias draws 5 nA out of IREF (4.5 nA at ss_cold and 5.5 nA at ff_hot), and the transient benches feed VCM from a VDD/2 source through 10 kΩ with 100 pF on the pin. The long benches release RST_N 0.6 ms after the start of their 20 µs supply ramp, earlier than the condition above, and record from the tenth conversion.

## Results

Figures are from `signoff` runs of the schematic netlists (no extracted layout exists yet). The long rows and power come from the clean-clone `.ci/run` of 2026-12-23 (exit 0, SIGNOFF OPEN, 64 minutes on 8 cores, CPU total 443.0 CPU-minutes against a budget of 300; every long run went through on its first attempt), the short rows from the `signoff sim` runs of 2026-12-21 and 2026-12-22. The long rows carry a solver dependence of about 0.3 fF at the nominal points and up to 1.5 fF on a mismatch sample (design notes, cost of a conversion, second round). A row marked open is listed with its reason in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_tt (0, 21, 42 fF) | 5 fF | 3.42, 3.22, 3.83 fF | | | met |
| mean_error (0, 21, 42 fF) | 5 fF | 3.42, 3.22, 3.83 fF | 0.33, 1.44, 1.64 fF | 16.50, 16.53, 16.17 fF | open at ff_hot: offset from switch leakage |
| mean_error_mismatch (21 fF, 2 samples) | 5 fF | 4.38, 9.22 fF | 10.52, 13.41 fF | 16.31, 112.5 fF | open |
| testmode_error (3 samples) | 6 fF | 0.81, 0.81, 0.99 fF | 1.30, 1.83, 0.77 fF | 3.72, 17.07, 7.21 fF | open at ff_hot |
| power (21 fF) | 80 nW | 58.46 nW | | | met |
| settling (ss_cold) | 1 % | 0.20 % | 0.49 % | 2.7 % | met at ss_cold |
| comparator (ss_cold) | 5 µs | 0.057 µs | 0.32 µs | 0.020 µs | met |
| int1_stability | 60° | 121° | 148° | no figure | open at ff_hot |
| int2_stability | 60° | 92° | 92° | no figure | open at ff_hot |
| bias_stability | 60° | 90° | 90° | no figure | open at ff_hot |
| bias_startup (nasic_int1 alone, COM on a grounded capacitor, supply current within 5 %) | 2000 µs | 428 µs | 437 µs | 420 µs | met |
| int1_pole, ε1 (own row from the plan) | 0.05 | 0.018 | | | met at tt |

In the whole IP the sensor pair lifts COM and VXB during reset and the bias settles later, about 1.2 ms after power-up at ss_cold (design notes, reset after power-up), which the RST_N condition under Pins covers.

Power is the modulator with the event-driven sequencer (50.39 nW, of which 2.75 nW counts the 5 nA reference a second time at VDD) plus the kit-cell sequencer on recorded inputs (8.07 nW). The comparator bench also prints the time from strobe to decided at 0.1 mV: 0.43 µs at ss_cold, 0.061 µs at tt and 0.022 µs at ff_hot. The model, INL and logic rows are not built yet. A conversion costs about 1,900 Newton iterations at tt, 4.09 CPU-s in `make cpu` against the plan's 2.5 CPU-s (design notes, cost of a conversion, second round), so CI's CPU total is over its budget of 300 CPU-minutes.

## Use

The project needs the sign-off command `signoff` (installed on the project's machines), ngspice 45 with its XSPICE code models, xschem, Yosys with read_slang, tclsh 8.6 and the IHP SG13G2 PDK under `PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is on the pending list.

| Command | What it does |
|---|---|
| `make run` | The main job: the modulator at tt and 21 fF (with the mismatch samples of that point), printing E(Y), the error and the core power |
| `make test` | What CI runs: netlists, both sequencer views, the tcltest tests and `signoff run` on every configuration in `signoff/` |

`make cpu` appends the CPU seconds and time points of one 266-conversion modulator run at tt to `build/cpu/results.txt`. `make seq-check` runs the sequencer's kit netlist on transistors beside its event-driven view.

The long benches (modulator, testmode) run the sequencer as XSPICE digital gates inside ngspice, written from the same RTL as the kit netlist, behind bridges into nasic_clkgen's transistor buffers. `benches/long_run.tcl` runs each deck once with its step limit and XSPICE trtol, and fails a run that stops on a NaN solution: signoff takes no figure from a run whose output reports a stop, so a retry could not give one (doc/design_notes.rst). Behavioural step pacers in the decks, outside the IP, hold the time step short while the comparator decides, while INT2 is between its integrate and CDS connections, and during reset. The power bench (`benches/power_run.tcl`) runs the modulator with the event-driven sequencer, then the kit-cell sequencer alone on recorded copies of its inputs, and adds the two supply powers.

## Files

| Path | Contents |
|---|---|
| `cells/*.sch` | Leaf cells as xschem schematics, netlisted by `make cells` |
| `cells/nasic.spice` | The top assembly: `nasic_core` (every analog block and nasic_clkgen) and `nasic` (the core with the kit-cell sequencer) |
| `rtl/nasic_seq.sv` | The sequencer |
| `synth/nasic_seq.tcl`, `synth/nasic_seq_event.tcl` | Yosys scripts for the kit-cell netlist and for the generic gates of the event-driven view |
| `tools/xspice_netlist.tcl` | Writes the generic gates as ngspice XSPICE digital models with loaded bridges |
| `benches/*.sp` | One ngspice deck for each bench |
| `benches/step_pacer.spice` | The long decks' step pacers, behavioural sources outside the IP |
| `benches/long_run.tcl` | Runs the long decks under signoff |
| `benches/power_run.tcl` | Runs the two transients of the power bench and checks the kit-cell sequencer against the event-driven one |
| `tools/bitstream.tcl` | sinc² mean, plain mean, least-squares line and INL |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Design notes and the design review table |
