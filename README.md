# kozeff

kozeff produces reference stage delays for a driver cell that drives an RC net. For every driver and net it gives the delay and slew at the driver output and at every sink from a transistor-level ngspice run, beside the values of its own net and stage models (moments, AWE, pi model, Ceff) and of OpenSTA. A delay calculator under test reads the same Liberty and SPEF files and is compared with these numbers.

The gated numbers stand on a driver library that kozeff characterises itself in ngspice, from the same kit netlists and device models as the reference runs. The library is written in Liberty, with NLDM tables and CCS output current and receiver capacitance groups, under `build/lib/KIT/CORNER/`, one file per kit and corner, and its file and library names say kozeff, the kit and the corner. Nothing in it comes from a shipped Liberty file.

What is built is the driver library of every driver at three corners of each kit (the corners of the locked limits files), for ASAP7 as well, with a timing group per side state where an arc has several and CCS data checked against ngspice, the reader and writer of Liberty files, the Yosys mapping check, the nets, the ngspice reference runs of every driver with every net, the coupled groups from the kits' extraction rules with their ngspice reference of quiet and switching aggressors, crosstalk-aware Ceff on the whole coupled network with the switch-factor model beside it and their gate on the held-out groups, OpenSTA's values at coupling reduction factors 0, 1 and 2, the net models (node moments, the two-pole AWE fit and the pi model), the moment metrics against ngspice, OpenSTA beside the reference under five delay calculators and a three-stage path per kit written by OpenSTA's write_path_spice, the stage model (Thevenin driver with the tail resistance of the CCS tables, Ceff over OpenSTA's charge window and the two-step response) with its check on held-out nets at every corner and its receiver model against the physical reference, and the data set of CSV files and reference SDF that `make data` writes. ASAP7 has its driver library alone so far. Its nets, reference runs and stage model are still to come, and every step after the library runs on sky130 and sg13g2 only. The stage model is claimed per corner, driver, input pin and output edge, and every arc and edge is claimed and gated except those listed in `signoff/pending` with their worst errors. The rest of the specification stands in `signoff/pending`, one row per part, with its reason.

## Kits

| kit | cell library | netlist | slew thresholds | corners |
|---|---|---|---|---|
| sky130 | sky130_fd_sc_hd | plain | 20% to 80% | tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95 |
| sg13g2 | sg13g2_stdcell | plain | 20% to 80% | typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C |
| asap7 | asap7sc7p5t, 7.5-track RVT | extracted | 10% to 90% | TT, SS, FF |

Delays are measured at 50% of the supply on every kit. The slew thresholds are those of the kit's own libraries, and they are kit data (`thresholds` in `src/kozeff/kits.py`): kozeff's library, its CCS data, the reference runs, the net and stage models, the metrics, the path and the data set all read them from there. ASAP7's transistors are BSIM-CMG, a compiled OSDI model, and ngspice cannot read its cell netlist as it is, so every deck holds the subcircuits of its own cells converted at run time (N devices in place of M, no W parameter, parasitic resistors below 1 mohm raised to 1 mohm). `doc/method.rst` gives the details.

## Nets

The nets in `tests/cases/KIT/` are RC ladders and branched trees, one SPEF file per net with a Verilog wrapper, made by `python -m kozeff nets --kit KIT` with a fixed seed per net (tuning seeds from 1000, held-out seeds from 2000). Their resistance and capacitance come from wire widths and lengths on the kit's routing layers (sky130 met1 and met2, sg13g2 Metal2 and Metal3), with each layer's sheet resistance, area capacitance and edge capacitance read from the kit's technology LEF. The resistive local layer (sky130 li1) appears only in stubs of 0.5 to 2 um, except in the beyond family, which lies past the gated range on purpose. The beyond family is a split of its own in `tests/cases/KIT/beyond`. Near-end-dominant members are 40 to 300 um long with light loads, and far-end-dominant members are 0.5 to 1.5 mm (sky130) or 0.5 to 2 mm (sg13g2) with three to six receivers at the far end. `doc/nets.rst` gives the layers, lengths, ratios of wire resistance to driver Rd and the gated range.

The RLC family in `tests/cases/KIT/rlc/` holds single lines on the upper layers (sky130 met4 and met5, sg13g2 TopMetal1 and TopMetal2), 1.6 um (or the layer's minimum width) to 8 um wide and 0.5 to 3 mm long, in sections of at most 50 um, with one to three receivers at the far end (tuning seeds from 5000, held-out seeds from 6000, eight lines per split and kit). Each section is its resistance and inductance in series, and the SPEF files carry the inductors in `*INDUC` under `*L_UNIT 1 UH`, which every SPEF file of the project now states. Inductance per unit length is the loop inductance of a strip of width w over its return at the gap h down to the top of the layer below, Z0 sqrt(eeff) / c with Z0 of a microstrip line from Pozar, *Microwave Engineering*, section 3.8: (mu0 / 2 pi) ln(8h/w + w/4h) for w/h <= 1, and mu0 / (w/h + 1.393 + 0.667 ln(w/h + 1.444)) above. The gaps come from the sky130 magic technology file and the sg13g2 technology LEF:

| kit | layer | gap to the layer below | L at the narrowest width | L at 8 um |
|---|---|---|---|---|
| sky130 | met4 | 0.39 um (met3) | 0.189 nH/mm (1.6 um) | 0.052 nH/mm |
| sky130 | met5 | 0.505 um (met4) | 0.225 nH/mm (1.6 um) | 0.066 nH/mm |
| sg13g2 | TopMetal1 | 0.83 um (Metal5) | 0.300 nH/mm (1.64 um) | 0.099 nH/mm |
| sg13g2 | TopMetal2 | 3.0 um (TopMetal1) | 0.500 nH/mm (2 um) | 0.251 nH/mm |

Most of these lie below the 0.2 to 1.5 nH/mm that the specification expects, which stands as a listed miss in `signoff/pending`. Every RLC line has a twin without its inductors, made from the same file when it is read, and an RLC pi (C2, R and L in series, C1) in place of the RC pi, which inductance makes impossible. `doc/nets.rst` gives every line's values.

The coupled groups in `tests/cases/KIT/coupled/` are a victim net and one or two aggressor nets beside it on one routing layer, at the layer's minimum width and one, two or four times its minimum spacing, over 100 to 1000 um, one group per SPEF file with a `*D_NET` per net and the coupling capacitors between them, made by `python -m kozeff groups --kit KIT` (tuning seeds from 3000, held-out seeds from 4000). Their coupling and ground capacitance per micrometre come from the OpenRCX extraction rules of the flow's platforms (`$FLOW_HOME/platforms/sky130hd/rcx_patterns.rules` and `$FLOW_HOME/platforms/ihp-sg13g2/IHP_rcx_patterns.rules`, `FLOW_HOME` defaulting to `/opt/orfs/flow`), read at run time. `python -m kozeff crosstalk --kit KIT` runs them in ngspice with the aggressors quiet or switching, and `python -m kozeff coupled --kit KIT` models them with the gated model (the whole group as one linear network with every driver's Thevenin source, and crosstalk-aware Ceff) and the switch-factor model beside it. `doc/nets.rst` gives the rule and the figures, `doc/method.rst` the reference and the models, and `doc/results.rst` their figures.

## Data set

`make data` writes, per kit and corner, small CSV files and reference SDF files under `build/data/KIT/CORNER/`. They are rebuilt by make and never committed. Each CSV file starts with one line beginning `#` that names the kozeff commit (followed by "with uncommitted changes in" and the first such file where a tracked source file differed from it: the code, decks, Tcl, committed nets, signoff configurations and open items, the Makefile or `pyproject.toml`, but not the manual or this file), the kit, the corner, a digest of the kit files that the runs read (the cell netlist and the model files), the ngspice version and the thresholds at which delays and slews are measured; `pandas.read_csv(path, comment="#")` reads every file. A second `make data` with nothing changed takes every ngspice run from the cache and writes the same bytes.

| file | one row per |
|---|---|
| `nets.csv` | net |
| `moments.csv` | net and sink |
| `stage.csv` | driver, input pin, side state, input edge, input slew, net and node (driver output or sink) |
| `metrics.csv` | net, sink and input (a step, or a ramp at each reference slew) |
| `opensta.csv` | delay calculator and stage row |
| `coupling.csv` | coupled group, victim driver, input pin, side state, input edge, input slew, aggressor driver, aggressor setting (quiet, or same-way or opposite at an aggressor slew and skew) and victim node |
| `failed.csv` | pair (driver and net) whose reference run failed; written only when one did, and then `make data` fails |

A pair whose reference run failed has no value in any file. `stage.csv` carries kozeff's stage delay, slew and errors for every claimed arc and edge. Where an arc and edge is listed in `signoff/pending`, or the net is a beyond net, they are left out and the column `pending_row` names the row that says why. The measured errors stand in that row and in `build/stage/KIT/CORNER/stage.csv`, and the row's Ceff, Rd and ramp are still written. The receiver model's values and errors stand wherever the physical reference was run, and `receiver_extrapolated` marks the rows where that model read a table beyond its index or reached a Ceff outside the stage load range, which are reported and not gated. Under ccs_ceff, `ccs_path` in `opensta.csv` separates the rows that OpenSTA timed on its CCS path from those where it fell back to dmp_ceff_elmore. Files are written beside their target and renamed into place, so an interrupted run leaves no half-written file.

`sdf/` holds one SDF file (IEEE 1497, version 3.0, which OpenSTA reads) per net, driver, input pin, side state and input slew, with the ngspice delays of the gate reference: the driver's IOPATH delay, under the COND of the side state where the arc has several, and an INTERCONNECT delay from the driver pin to every sink. A delay calculator's own SDF can be compared with them by any tool that reads SDF. `python -m kozeff data` has OpenSTA read every one of them with `read_sdf`, fails on any message that OpenSTA prints, and checks one annotated arrival per pair against the CSV value within 0.1 ps.

Every column, once:

| file | column | meaning |
|---|---|---|
| `nets.csv` | `net` | the net's name, as in its SPEF file, with `_twin` after the name of an RLC line for its twin |
| `nets.csv` | `split` | tuning, heldout, beyond, rlc_tuning or rlc_heldout |
| `nets.csv` | `family` | ladder, tree, beyond or rlc |
| `nets.csv` | `dominance` | near or far: where most of the net's capacitance lies |
| `nets.csv` | `layers` | the routing layers that its wires use, space-separated |
| `nets.csv` | `sinks` | the number of receiver pins |
| `nets.csv` | `wire_resistance_ohm` | the sum of its wire resistances |
| `nets.csv` | `wire_capacitance_ff` | the sum of its wire capacitances |
| `nets.csv` | `pin_capacitance_ff` | the sum of its receivers' pin capacitances in kozeff's library (rise) |
| `nets.csv` | `total_capacitance_ff` | wire and pin capacitance |
| `nets.csv` | `y1_ff` | first admittance moment at the driver pin (the total capacitance) |
| `nets.csv` | `y2_ff_ps` | second admittance moment (negative on an RC net) |
| `nets.csv` | `y3_ff_ps2` | third admittance moment (positive on an RC net) |
| `nets.csv` | `c2_ff` | pi model: the capacitance at the driver pin |
| `nets.csv` | `r_pi_ohm` | pi model: the resistance |
| `nets.csv` | `c1_ff` | pi model: the capacitance behind the resistance |
| `nets.csv` | `wire_inductance_nh` | the sum of its wire inductances; 0 on every net but an RLC line |
| `nets.csv` | `l_pi_nh` | the RLC pi's inductance, in series with r_pi_ohm, on an RLC line, whose c2_ff, r_pi_ohm and c1_ff are the RLC pi's; empty on every other net, which has the RC pi |
| `moments.csv` | `net` | the net's name |
| `moments.csv` | `node` | the sink pin, instance:pin |
| `moments.csv` | `m0` | zeroth moment of the transfer function from driver pin to sink (1 for an RC tree) |
| `moments.csv` | `m1_ps` | first moment (negative; its magnitude is the Elmore delay) |
| `moments.csv` | `m2_ps2` | second moment (positive) |
| `moments.csv` | `m3_ps3` | third moment (negative) |
| `moments.csv` | `fit_order` | order of the AWE fit: 2, or 1 where the two-pole fit fell back |
| `moments.csv` | `pole_1_per_ns` | the slower pole of the fit (negative) |
| `moments.csv` | `pole_2_per_ns` | the faster pole; empty for a one-pole fit |
| `moments.csv` | `residue_1_per_ns` | residue of the first pole |
| `moments.csv` | `residue_2_per_ns` | residue of the second pole; empty for a one-pole fit |
| `moments.csv` | `fallback` | why the fit fell back to one pole; empty where it did not |
| `moments.csv` | `pole_1_imag_per_ns` | the imaginary part of the first pole, whose real part is pole_1_per_ns; 0 for a real pole, nonzero only on an RLC line where the fit kept a complex pair |
| `moments.csv` | `pole_2_imag_per_ns` | the imaginary part of the second pole; empty for a one-pole fit |
| `moments.csv` | `residue_1_imag_per_ns` | the imaginary part of the first residue |
| `moments.csv` | `residue_2_imag_per_ns` | the imaginary part of the second residue; empty for a one-pole fit |
| `stage.csv` | `driver` | the driver cell |
| `stage.csv` | `pin` | the input pin of the arc |
| `stage.csv` | `state` | the side-input state of the arc, as PIN=VALUE pairs; empty where the arc has one state |
| `stage.csv` | `input_edge` | rise or fall at the input pin |
| `stage.csv` | `input_slew_ps` | the slew of the input ramp, between the kit's thresholds (20-80% on sky130 and sg13g2) |
| `stage.csv` | `net` | the net's name, LINE_twin for the twin of an RLC line |
| `stage.csv` | `split` | tuning, heldout, beyond, rlc_tuning or rlc_heldout |
| `stage.csv` | `family` | ladder, tree, beyond or rlc (an RLC line or its twin) |
| `stage.csv` | `node` | the driver output or a sink pin, instance:pin |
| `stage.csv` | `role` | driver or sink |
| `stage.csv` | `output_edge` | rise or fall at the driver output |
| `stage.csv` | `ctotal_ff` | wire and pin capacitance of the net |
| `stage.csv` | `c2_ff` | pi model: the capacitance at the driver pin |
| `stage.csv` | `r_pi_ohm` | pi model: the resistance |
| `stage.csv` | `c1_ff` | pi model: the capacitance behind the resistance |
| `stage.csv` | `ceff_ff` | the effective capacitance that the Ceff iteration reached |
| `stage.csv` | `rd_ohm` | the Thevenin driver's resistance |
| `stage.csv` | `t0_ps` | the start of the Thevenin ramp, from the input's 50% point (may be negative) |
| `stage.csv` | `dt_ps` | the Thevenin ramp's duration |
| `stage.csv` | `iterations` | passes of the Ceff iteration |
| `stage.csv` | `fit_order` | order of the AWE fit at the node; on an RLC line or its twin, the number of modes of the exact solution |
| `stage.csv` | `extrapolated` | 1 where Ceff or the input slew lay outside the table's index |
| `stage.csv` | `kozeff_delay_ps` | kozeff's stage delay from the input's 50% point to the node's 50% point; empty where pending_row names a row |
| `stage.csv` | `kozeff_slew_ps` | kozeff's slew at the node; empty where pending_row names a row |
| `stage.csv` | `ngspice_delay_ps` | ngspice's delay with pin-capacitance sinks |
| `stage.csv` | `ngspice_slew_ps` | ngspice's slew with pin-capacitance sinks |
| `stage.csv` | `delay_error_pct` | kozeff's delay against ngspice's, in percent of ngspice's; empty where pending_row names a row |
| `stage.csv` | `slew_error_pct` | kozeff's slew against ngspice's, in percent of ngspice's; empty where pending_row names a row |
| `stage.csv` | `physical_delay_ps` | ngspice's delay with transistor receivers; empty where that reference was not run |
| `stage.csv` | `physical_slew_ps` | ngspice's slew with transistor receivers; empty where that reference was not run |
| `stage.csv` | `receiver_delay_ps` | kozeff's stage delay with every sink loaded by its receiver_capacitance1 for the edge that reaches it up to its own 50% crossing and by its receiver_capacitance2 after it; empty where the physical reference was not run |
| `stage.csv` | `receiver_slew_ps` | kozeff's slew under the same switched loads; empty where the physical reference was not run |
| `stage.csv` | `receiver_delay_error_pct` | receiver_delay_ps against physical_delay_ps, in percent of the latter |
| `stage.csv` | `receiver_slew_error_pct` | receiver_slew_ps against physical_slew_ps, in percent of the latter |
| `stage.csv` | `receiver_extrapolated` | 1 where either run of the receiver model read its driver tables beyond their index, reached a Ceff outside the kit's stage load range or read a sink's receiver table at an input slew beyond its index, 0 where neither did; empty where the physical reference was not run |
| `stage.csv` | `pending_row` | the row of signoff/pending that withholds kozeff's delay, slew and errors, because the stage model misses for this arc and edge or the net is a beyond net; empty where they are given |
| `stage.csv` | `l_pi_nh` | on an RLC line, the RLC pi's inductance (c2_ff, r_pi_ohm and c1_ff are then the RLC pi's); empty on every other net and on a twin |
| `stage.csv` | `pole_1_per_ns` | on an RLC line or its twin, the real part of the mode that weighs most in the node's step response with Rd in G; empty on the other families |
| `stage.csv` | `pole_1_imag_per_ns` | its imaginary part, nonzero where that mode is one of a complex pair |
| `stage.csv` | `pole_2_per_ns` | the real part of its conjugate; empty where the mode is real |
| `stage.csv` | `pole_2_imag_per_ns` | its imaginary part |
| `stage.csv` | `inductance_delay_share` | on an RLC line, ngspice's delay at the node over the twin's; empty on every other row |
| `stage.csv` | `inductance_slew_share` | on an RLC line, ngspice's slew at the node over the twin's; empty on every other row |
| `metrics.csv` | `net` | the net's name |
| `metrics.csv` | `split` | tuning, heldout or beyond |
| `metrics.csv` | `family` | ladder, tree or beyond |
| `metrics.csv` | `dominance` | near or far |
| `metrics.csv` | `node` | the sink pin, instance:pin |
| `metrics.csv` | `input` | step, or ramp at the driver pin |
| `metrics.csv` | `input_slew_ps` | the slew of the ramp between the kit's thresholds at the driver pin; 0 for a step |
| `metrics.csv` | `ngspice_delay_ps` | ngspice's 50% delay of the bare net from the driver pin to the sink |
| `metrics.csv` | `ngspice_slew_1090_ps` | ngspice's 10-90% slew at the sink |
| `metrics.csv` | `ngspice_slew_2080_ps` | ngspice's 20-80% slew at the sink |
| `metrics.csv` | `elmore_ps` | the Elmore delay |
| `metrics.csv` | `d2m_ps` | the D2M delay |
| `metrics.csv` | `one_pole_ps` | the one-pole delay from the first two moments |
| `metrics.csv` | `awe_delay_ps` | the two-pole AWE delay |
| `metrics.csv` | `s2m_1090_ps` | the S2M slew, 10-90% |
| `metrics.csv` | `scaled_s2m_1090_ps` | the scaled S2M slew, 10-90% |
| `metrics.csv` | `awe_slew_1090_ps` | the two-pole AWE slew, 10-90% |
| `metrics.csv` | `s2m_2080_ps` | the S2M slew scaled to 20-80% |
| `metrics.csv` | `scaled_s2m_2080_ps` | the scaled S2M slew scaled to 20-80% |
| `metrics.csv` | `awe_slew_2080_ps` | the two-pole AWE slew, 20-80% |
| `opensta.csv` | `calculator` | OpenSTA's delay calculator (dmp_ceff_elmore, dmp_ceff_two_pole, arnoldi, prima or ccs_ceff) |
| `opensta.csv` | `driver` | the driver cell |
| `opensta.csv` | `pin` | the input pin of the arc |
| `opensta.csv` | `state` | the side-input state, set by case analysis |
| `opensta.csv` | `input_edge` | rise or fall at the input pin |
| `opensta.csv` | `input_slew_ps` | the input slew, set on the input port |
| `opensta.csv` | `net` | the net's name |
| `opensta.csv` | `node` | the driver output or a sink pin |
| `opensta.csv` | `role` | driver or sink |
| `opensta.csv` | `c2_ff` | OpenSTA's pi model: the capacitance at the driver pin; empty where the calculator reports none |
| `opensta.csv` | `r_pi_ohm` | OpenSTA's pi model: the resistance |
| `opensta.csv` | `c1_ff` | OpenSTA's pi model: the far capacitance |
| `opensta.csv` | `ceff_ff` | OpenSTA's effective capacitance |
| `opensta.csv` | `opensta_delay_ps` | the arrival at the node that OpenSTA timed, from the input's 50% point |
| `opensta.csv` | `opensta_wire_ps` | OpenSTA's wire delay from the driver pin to the node; empty at the driver output |
| `opensta.csv` | `opensta_slew_ps` | the slew at the node that OpenSTA timed |
| `opensta.csv` | `printed_delay_ps` | the delay that report_dcalc prints for the arc edge; empty under ccs_ceff, which prints none |
| `opensta.csv` | `printed_slew_ps` | the slew that report_dcalc prints for the arc edge; empty under ccs_ceff |
| `opensta.csv` | `waveform_slew_ps` | the driver waveform slew that report_dcalc prints; empty where the calculator prints none |
| `opensta.csv` | `ccs_path` | under ccs_ceff, 1 where OpenSTA timed the driver arc on its CCS path and 0 where it fell back to the dmp_ceff_elmore result; empty under the other calculators |
| `coupling.csv` | `group` | the coupled group's name, as in its SPEF file |
| `coupling.csv` | `split` | coupled_tuning or coupled_heldout |
| `coupling.csv` | `driver` | the victim's driver cell |
| `coupling.csv` | `pin` | the input pin of the victim's arc |
| `coupling.csv` | `state` | the side-input state of the arc, as PIN=VALUE pairs; empty where the arc has one state |
| `coupling.csv` | `input_edge` | rise or fall at the victim's input pin |
| `coupling.csv` | `input_slew_ps` | the 20-80% slew of the victim's input ramp |
| `coupling.csv` | `output_edge` | rise or fall at the victim's driver output |
| `coupling.csv` | `aggressor` | the driver of every aggressor net |
| `coupling.csv` | `mode` | quiet (the aggressors hold the rail that the victim leaves), same or opposite |
| `coupling.csv` | `aggressor_slew_ps` | the 20-80% slew of the aggressors' input ramps; empty when quiet |
| `coupling.csv` | `skew_ps` | the aggressors' input 50% point after the victim's; empty when quiet |
| `coupling.csv` | `node` | the victim's driver output or a victim sink pin, instance:pin |
| `coupling.csv` | `role` | driver or sink |
| `coupling.csv` | `coupling_share` | the victim's coupling capacitance over its ground, coupling and receiver pin capacitance for the edge |
| `coupling.csv` | `gated_ceff_ff` | the gated model's crosstalk-aware Ceff; empty where the row stopped |
| `coupling.csv` | `gated_delay_ps` | the gated model's delay from the victim's input 50% point to the node's first 50% crossing; empty where the row stopped |
| `coupling.csv` | `gated_slew_ps` | the gated model's 20-80% slew at the node, between first crossings; empty where the row stopped |
| `coupling.csv` | `switch_factors` | the switch factor k of every aggressor net that the switch-factor model settled on, as NET=K |
| `coupling.csv` | `factor_ceff_ff` | the switch-factor model's Ceff; empty where that model refused the row |
| `coupling.csv` | `factor_delay_ps` | the switch-factor model's delay at the node; empty where it refused the row |
| `coupling.csv` | `factor_slew_ps` | the switch-factor model's 20-80% slew at the node; empty where it refused the row |
| `coupling.csv` | `ngspice_delay_ps` | ngspice's delay with the aggressors as set, first crossing |
| `coupling.csv` | `ngspice_slew_ps` | ngspice's 20-80% slew with the aggressors as set, first crossings |
| `coupling.csv` | `opensta_factor` | the coupling reduction factor whose grounded coupling matches the setting: 1 quiet, 0 same, 2 opposite |
| `coupling.csv` | `opensta_delay_ps` | OpenSTA's arrival at the node with read_spef at that factor, under dmp_ceff_elmore |
| `coupling.csv` | `opensta_slew_ps` | OpenSTA's slew at the node at that factor |
| `coupling.csv` | `gated_stopped` | why the gated model stopped the row (a crosstalk-aware Ceff outside the table's load range, a net without a driver); empty where it gave values |
| `coupling.csv` | `factor_stopped` | why the switch-factor model refused the row (a scaled load without a pi); empty where it gave values |
| `failed.csv` | `driver` | the driver cell of a pair whose reference run failed |
| `failed.csv` | `net` | the net of that pair |
| `failed.csv` | `batch` | the ngspice batch that failed |
| `failed.csv` | `reason` | ngspice's or kozeff's message |

## Setting up a fresh machine

The machine needs ngspice 45, OpenSTA (`sta`), Yosys, the `signoff` command, Python 3.11, `stdbuf` (coreutils), the process kits under `$PDK_ROOT` (sky130A, ihp-sg13g2 and asap7; `/opt/pdk` where the variable is not set), and OpenROAD-flow-scripts' ASAP7 platform under `$FLOW_HOME` (`/opt/orfs/flow` where it is not set), which holds the kit's LEF, Verilog and shipped libraries. Python packages are installed into a virtual environment under `build/venv` by the Makefile.

On a fresh machine two commands do the work:

| command | what it does |
|---|---|
| `make data` | the main job: installs the Python packages, characterises the driver libraries of both kits at every corner, runs every step below at every corner from the cache where it can, and writes the data set under `build/data/KIT/CORNER/` |
| `make check` | the test command, as CI runs it: the libraries of both kits at every corner built from the committed characterisation plans, with the check of their CCS data, the unit tests, Yosys mapping onto each library, OpenSTA reading every net and coupled group, the reference runs and the stage check at every corner (every driver on every held-out net at the first corner, the fixed sample below at the later ones, and at the first corner the held-out RLC lines and their twins under each kit's strongest buffer, with their RLC gate), and at the first corner the stage histograms and the shipped-table comparison, OpenSTA beside the held-out reference, the three-stage paths, the moment metrics of the held-out nets, the data set of that gate sample with its SDF read by OpenSTA, and the reference of the held-out coupled groups with both crosstalk models, their gate and OpenSTA beside them, then `signoff run` on both kit configurations (every corner), the open items, and last a comparison of git's status before and after the run, which fails if any step changed a tracked file |

The steps of `make data` can also be run alone:

| command | what it does |
|---|---|
| `make libraries` | installs the Python packages and characterises the driver libraries of all three kits into `build/lib/KIT/CORNER/`, refining every table from its committed plan, and checks each library's CCS data with every cell's second ngspice runs; a build fails, naming the tables, where the plan no longer meets the interpolation budget |
| `make plan` | refines every table of all three kits at every corner from the starting grid and writes the characterisation plans under `plans/KIT/CORNER.csv` (generated files, committed) |
| `make signoff` | `make libraries`, then `signoff run` on the configurations of all three kits |
| `make test` | the unit tests, in one pytest process per worker |
| `make reference` | every driver with every committed net in ngspice, with pin-capacitance and with transistor receivers, into `build/reference/KIT/CORNER/reference.csv`, with every RLC line and its twin (pin-capacitance sinks) into `reference_rlc.csv`, whose rows carry the inductance share, and every driver as the victim of every coupled group with the aggressors quiet and switching, and the skew sweep of the held-out groups, into `coupled.csv` |
| `make stage` | the stage model of every reference row with kozeff's and with the kit's shipped tables, into `build/stage/KIT/CORNER/`, with error histograms and the summaries in the manual, of every RLC line and its twin into `stage_rlc.csv`, with the RLC gate on the held-out lines, and both crosstalk models of every coupled reference row with their gate into `coupled_stage.csv` |
| `make metrics` | Elmore, D2M, one-pole, S2M and scaled S2M of every sink against ngspice on the bare nets, into `build/metrics/KIT/CORNER/metrics.csv`, with histograms |
| `make opensta` | OpenSTA's values of every reference row under four delay calculators, into `build/sta/KIT/CORNER/opensta.csv`, with every RLC line and its twin, of every aligned coupled row at coupling reduction factors 0, 1 and 2 and with the coupling kept, into `coupled_opensta.csv`, and the three-stage path of each kit |

The make targets call the command line, `python -m kozeff COMMAND` (in `build/venv`), whose commands are:

| command | what it does |
|---|---|
| `library` | characterises the kit's drivers at one corner and writes the Liberty library, and with `--doc` the corner's centre table in `doc` |
| `nets` | generates the kit's nets as SPEF with Verilog wrappers in `tests/cases`, and with `--doc` their summary in `doc` |
| `read-nets` | has OpenSTA read every net, every RLC line and its twin with every driver, its wrapper and the library |
| `groups` | generates the kit's coupled groups as SPEF with Verilog wrappers in `tests/cases/KIT/coupled`, and with `--doc` their tables in `doc` |
| `read-groups` | has OpenSTA read every coupled group with its wrapper and the library, with the coupling grounded and kept |
| `poles` | writes the AWE poles of every sink of every committed net to `doc/awe_poles.csv` |
| `reference` | runs every driver with the committed nets in ngspice |
| `crosstalk` | runs every driver as the victim of the committed coupled groups in ngspice, aggressors quiet and switching, with the skew sweep |
| `stage` | models every reference row and gates the held-out nets, and the held-out RLC lines apart from them |
| `coupled` | models every coupled reference row with the gated and the switch-factor model, gates the held-out groups and reports the skew sweep |
| `coupled-sta` | has OpenSTA time every aligned coupled row at coupling reduction factors 0, 1 and 2 and with the coupling kept, beside the models and ngspice |
| `coupled-row` | the crosstalk check of one victim arc and aggressor setting on one coupled group (the faults' command) |
| `stage-row` | the stage check of one driver, arc, edge and slew on one net (the faults' command) |
| `histograms` | draws the error histograms of the stage table per kit and per driver |
| `metrics` | the moment metrics of every sink against ngspice on the bare nets |
| `opensta` | OpenSTA's timed values of every reference row beside kozeff's |
| `path` | the three-stage path timed by OpenSTA against ngspice |
| `data` | writes the data set of a kit and corner from the steps' tables, with its SDF |
| `map` | has Yosys map a small design onto the kit's written library |
| `pending` | prints the open items and refuses an accuracy gate among them |
| `sample` | writes one cell of a built library under `doc/samples` |
| `ccs` | checks the CCS vectors and receiver tables of a library against the NLDM tables and ngspice |

`python -m kozeff --help` lists them, and `python -m kozeff COMMAND --help` gives each command's options. The tables that the manual includes are written only under `--doc`, which make passes at the first corner of each kit and `make check` never passes. The `poles` and `sample` commands write into `doc` whenever they run, and CI runs neither.

`.ci/run` installs the Debian packages that these need and then runs `make check`. CI must end within 60 minutes on a machine of two cores, so it does not refine the libraries. A build from the plan (`python -m kozeff library --from-plan`) simulates every index point of the committed plan and the centres of the grid cells whose row and column indices sum to a multiple of six, checks those centres against the interpolation budget and adds no point. It writes the same library as a refined build from the same plan (`tests/test_plan.py` holds one cell to that). The physical reference, with the receivers' transistors, runs at the first corner only. At the later corners CI makes the CCS check's second ngspice runs, the gate's reference runs and the held-out stage check only for the drivers named in the kit table (`ci_cells` in `src/kozeff/kits.py`, with the reason for each: the strongest buffer and the drivers with arcs listed at that corner), on the held-out net of lowest seed of each family and dominance. The held-out coupled groups run at the first corner without the skew sweep, with the victim drivers and aggressor input slews that the kit table names (`ci_victims` and `ci_aggressor_slews` of its `coupling`, with the reason for each). `make data` and `make signoff` add every driver and net at every corner and the refinement of every table. Nothing that CI runs is chosen by the commit. Set `WORKERS=N` to choose the number of ngspice sessions per kit, and of the processes in which the stage step models its rows; the default is the number of cores that the build may use. Every build prints its ngspice CPU seconds, from which the time on two cores is judged.

## Sign-off

`signoff` is a tool the project needs. It is installed on the machine and tested there, and it re-simulates the written libraries against the kit netlists (logic, delay and slew at and between grid points, pin capacitance) and compares them with the kit's own tables. CI runs `signoff run signoff/sky130.toml` and `signoff run signoff/sg13g2.toml` whole on what it has just built, and fails when either fails. Only a last line of `SIGNOFF PASS` is signed off.

The limits files `signoff/sky130.limits.toml`, `signoff/sg13g2.limits.toml` and `signoff/asap7.limits.toml` are locked copies of the shared lock and are never edited here. `signoff/asap7.toml` includes the ASAP7 file, which tightens the kit median to the 10% bound for extracted netlists, because the kit's cell netlist holds each cell's extracted parasitics. `make signoff` runs it on the ASAP7 libraries of all three corners. CI does not build ASAP7 yet, because its library runs do not fit the two-core budget (see `doc/results.rst`, ASAP7). Open items are listed in `signoff/pending`, and CI prints them. No release is cut while the list holds a row.

## Layout

| path | contents |
|---|---|
| `src/kozeff/kits.py` | kit tables: model lines, netlist, LEF, supplies, corners, drivers and index ranges |
| `src/kozeff/spice.py` | deck rendering, ngspice sessions, the result cache and the run report |
| `src/kozeff/benches.py` | measurement thresholds, starting grids, the input ramp and the cell bench, shared by the characterisation and the receiver runs |
| `src/kozeff/characterise.py` | driver characterisation (arcs, side states, NLDM and current runs, cell-centre refinement) |
| `src/kozeff/receivers.py` | receiver capacitance runs on the cell bench, and their second calculation through a sense source |
| `src/kozeff/liberty.py` | Liberty reading and writing through liberty-parser, and NLDM table lookup |
| `src/kozeff/ccs.py` | the check of the CCS data: vectors against the NLDM tables, tail resistance, and second ngspice runs of vectors and receiver tables |
| `src/kozeff/mapping.py` | the Yosys mapping check |
| `src/kozeff/pending.py` | the open-items list, which CI prints |
| `src/kozeff/nets.py` | ladder and tree generator, wire R and C from the technology LEF, Verilog wrappers |
| `src/kozeff/spef.py` | SPEF writer and reader, RC tree |
| `src/kozeff/coupled.py` | coupled groups: the extraction rules' tables, the generator, the group's SPEF writer and reader, Verilog wrappers and OpenSTA's read check |
| `src/kozeff/moments.py` | G and C of a net and the moment recursion, on floats or exact rationals |
| `src/kozeff/awe.py` | two-pole fit from four moments, one-pole fallback, step and ramp responses |
| `src/kozeff/pimodel.py` | admittance moments and the pi model, solved with sympy |
| `src/kozeff/reference.py` | reference decks of driver and net pairs, batches, measurements and the receiver share |
| `src/kozeff/crosstalk.py` | reference decks of coupled groups with quiet and switching aggressors, their batches, the skew sweep and the delay change against the quiet run |
| `src/kozeff/ceff.py` | Thevenin driver from the tables, Ceff iteration, pi-load and second-step responses |
| `src/kozeff/stage.py` | the stage model of reference rows, its errors, the held-out check and the linear-part comparison |
| `src/kozeff/metrics.py` | moment metrics with their ramp extension, and their runs on the bare nets |
| `src/kozeff/histograms.py` | error histograms of the stage table and of the metrics |
| `src/kozeff/sta.py` | OpenSTA read check of the nets, and OpenSTA's timed values of reference rows |
| `src/kozeff/path.py` | the three-stage path per kit, timed by OpenSTA and simulated in ngspice |
| `src/kozeff/dataset.py` | the data set: its columns, provenance line, rows and reference SDF files |
| `src/kozeff/sdf.py` | the SDF writer |
| `decks/` | SPICE deck templates |
| `tcl/` | OpenSTA scripts |
| `signoff/` | signoff configurations, locked limits and the open items |
| `plans/` | the characterisation plans: every table's index points per kit, corner and cell, written by `make plan` |
| `scripts/` | `check.sh`, the CI steps, and `unit_tests.sh`, the unit tests in one process per worker |
| `doc/` | reference manual, design review and Liberty samples |
| `tests/` | unit tests; `tests/cases/` for inputs the project writes, `tests/fixtures/` for files from elsewhere, and `tests/faults/` for the deliberate test bugs that signoff's faults check plants |

The manual in `doc/` describes the method (`doc/method.rst`), the nets (`doc/nets.rst`), the net models (`doc/models.rst`), the measured results (`doc/results.rst`) and the design review (`doc/design_review.rst`).

## Packages

The specification names Python 3.11 with numpy, scipy, sympy, pandas, matplotlib, pytest and liberty-parser. All of them are served by the package registry and are installed as named.
