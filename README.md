# gigquad

gigquad is a fully differential second-order Gm-C low-pass filter for the analog input of a microcontroller's ADC, built in SKY130 with 1.8 V MOS devices. It cuts off at 500 kHz, passes a 600 mVpp differential input with -40 dB THD, and runs from 1.62 to 1.98 V over -40 to 85 C. Four identical folded-cascode OTAs keep their transconductance flat over the signal swing by adaptive tail biasing, and each OTA's common-mode feedback follows that bias. A test mode turns the biquad into an oscillator at its natural frequency and squares it onto a digital pin, so that a production tester can read the cutoff by counting.

```
            +---------------------------- Gm1 (-) <-----------------+
            v                                                       |
INP/INN --> Gm4 --> node A (CA) --> Gm2 --> node B (CB) ---+--> OUTP/OUTN --> ADC
 (tied to VCM                          ^                   |
  in test mode)                        +----- Gm3 (-) <----+   TEST: sign reversed,
                                                           |   half bias, Rt, kick
                                    comparator <-----------+--> OSC_OUT
IBIAS --> bias_tree --> OTAs, comparator, kick     vcm_ref --> VCM, every CMFB
CLK, RST_N, TEST --> test_ctrl --> gates, comparator enable, test bias, kick
```

## Results

The OTA is drawn (layout/ota.tcl, doc/layout.rst), and every filter bench simulates its extraction in all four places. The extracted column comes from the run `signoff run signoff/gigquad.toml`, which leaves its runs in build/signoff/gigquad/spec/BENCH/CORNER. The schematic column comes from `make schematic`, the same run with the OTA's transistor netlist in all four places and without the planted faults, which leaves its runs in build/signoff/gigquad-schematic; it ends SIGNOFF OPEN with the two rows of the pending list. The rows of 60 mismatch samples at ss_cold and ff_hot come from `make mismatch`, which runs the thd bench with the extracted OTA over the sign-off run's draw of samples, outside CI, against the row thd_mismatch_corners of mismatch/gigquad.toml. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high R and C) and ff_hot (1.98 V, 85 C, low R and C), and each figure is the worst of them unless a corner is named. signoff's reports label the filter rows "on the schematic" in both runs, because the filter itself is a schematic; the cells.spice file of each run shows which OTA it holds. The datasheet (doc/datasheet.rst) gives every row at every corner.

| Row | Limit | Schematic OTA | Extracted OTA | Bench |
|---|---|---|---|---|
| Cutoff at tt | 450 to 550 kHz | 480.5 kHz | 473.7 kHz | ac |
| Passband gain at 5 kHz | 0 +/- 0.5 dB | -0.027 dB at ss_cold | -0.027 dB at ss_cold | ac |
| THD, 600 mVpp at 5 kHz | -40 dB | -73.2 dB at ss_cold | -73.2 dB at ss_cold | thd |
| THD, 600 mVpp at 50 kHz | -40 dB | -53.7 dB at ss_cold | -52.7 dB at ss_cold | thd_50k |
| THD, 600 mVpp at 100 kHz (stretch) | -40 dB | -43.1 dB at ff_hot | -40.1 dB at ff_hot | thd_100k |
| Second harmonic at 5 kHz, no mismatch | -80 dB | -140.0 dB at ff_hot | -128.2 dB at ff_hot | thd |
| THD, worst of 10 mismatch samples at tt | -40 dB | -47.3 dB | -46.9 dB | thd |
| THD, worst of 60 mismatch samples at ss_cold (`make mismatch`) | -40 dB | | -44.3 dB | thd |
| THD, worst of 60 mismatch samples at ff_hot (`make mismatch`) | -40 dB | | -44.6 dB | thd |
| THD, input common mode 50 mV off VCM | -40 dB | -67.2 dB at ss_cold | -67.3 dB at ss_cold | thd_cm |
| Input noise, 100 Hz to 500 kHz, at 85 C | 350 uVrms | 214.8 uVrms at ss_cold | 216.5 uVrms at ss_cold | noise |
| Supply power at full swing, tt | 250 uW | 238.6 uW | 238.6 uW (idle 215.2 uW) | power |
| Test frequency over cutoff | 0.9 to 1.1 | 0.994 to 1.064 | 0.967 to 1.042 | test |
| Test start-up | 50 us | 10.6 us at ff_hot | 10.9 us at ff_hot | test |
| Test amplitude | 600 mVpp | 541 mVpp at ss_cold | 549 mVpp at ss_cold | test |
| 5 MHz over 50 kHz tone, transient | -35 dB at tt, -30 dB | -40.6 dB at tt, -38.2 dB at ff_hot | -41.1 dB at tt, -38.9 dB at ff_hot | function |
| CMFB phase margin | 45 deg | 64.0 deg at ff_hot | 54.2 deg at ff_hot | cmfb |
| Outputs within 20 mV of VCM after power-up | 20 us | 5.2 us at ss_cold | 6.1 us at ss_cold | powerup |
| Model THD against the transistors, 5 kHz | 3 dB | 0.51 dB at ss_cold | 0.56 dB at ss_cold | model |
| Model THD against the transistors, 50 kHz | 3 dB | 0.61 dB at ff_hot | 0.60 dB at tt | model |
| Model fit residual | 0.03% | 0.0102% at ff_hot | 0.0102% at ff_hot | model |
| Failed checks of the logic bench | 0 | | 0 of 69 | logic |
| Outputs unknown after reset | 0 | | 0 | logic |
| Setup and hold slack, 5% derate | 0 ns | | 24.26 ns and 0.105 ns | flow |
| Routing, antenna and electrical violations | 0 | | 0 | flow |
| OTA Gm flatness over +/-300 mV | 1% | 4.66%, missed | 4.66%, missed | ota |
| Damping OTA's Gm3t Rt in test mode | 1.8 | 1.56, missed | 1.56, missed | ota_test |
| Damping OTA's Gm3t Rt, least for start-up | 1.3 | 1.56 at ff_hot | 1.56 at ff_hot | ota_test |

The model rows of the schematic column come from `signoff sim signoff/gigquad.toml model --schematic --corner tt,ss_cold,ff_hot`, the model bench alone, as `make schematic_model` runs it. The logic and flow rows do not depend on the OTA and are given once, from the sign-off run, where the logic bench's model is fitted to the extracted OTA. The OTA's Gm flatness and Gm3t Rt miss their rows and stand in signoff/pending with their causes, which the design notes in doc/failures explain. The same list holds the aims and crossing misses that no row of the sign-off run holds: the spread of THD across 30 mismatch samples, the gain of the boost's return loop and the test amplitude at the crossings with high passives. Every other row is met at every corner with the extracted OTA, the stretch row at 100 kHz too, and the five planted faults (two entries for the circuit slip of the damping OTA's sense stage, one for the width of a sense device, one in the layout, one in the logic) are caught. The two mismatch columns draw their samples on different netlists, since each device's draw follows its place in the netlist. Both columns were run on the same netlists, the kit's logic cells simulated from their extracted layout in each. The THD benches hold the clock, which the note on THD runs and the logic's clock shows to change no harmonic. The crossings of the specification's ranges, the test bench at 0.5 and 4 MHz and 30 mismatch samples are run by `make crossings`, outside CI (doc/crossings.rst). The last clean-clone run of `.ci/run`, with an empty HOME, took 30 minutes with other simulations sharing the machine (22 minutes alone in the run before it) and ended SIGNOFF OPEN for both configurations.

![Frequency response](doc/plots/frequency_response.png)

![Test mode at tt](doc/plots/test_mode.png)

![THD against amplitude, model](doc/plots/thd_amplitude.png)

![THD against frequency, model and extracted OTA](doc/plots/thd_frequency.png)

![OTA layout](doc/plots/ota_layout.png)

The plots are drawn by `make plots` with gnuplot from the last sign-off run and `make curves`, and with KLayout from the OTA's GDS.

## Use

`make` netlists the xschem cells, synthesises test_ctrl into kit cells and runs every bench once at the typical corner. `make check` runs the project's own unit tests and then `signoff run signoff/gigquad.toml` and `signoff run signoff/ota.toml`, each whole, over every corner and the mismatch run; it is the test command of this project and of its CI (`.ci/run`). Outside CI, `make schematic` repeats the filter's sign-off run with the OTA's schematic, `make crossings` runs the crossings, `make mismatch` runs the thd bench over 60 mismatch samples at ss_cold and at ff_hot, `make curves` runs the model filter's THD against amplitude and frequency at each corner, `make plots` redraws the plots and `make datasheet` the datasheet's table of rows from the last runs. `make flow` runs the OpenROAD flow of test_ctrl alone.

The project needs `signoff`, the sign-off command of this workplace, besides xschem, ngspice with its Icarus bridge, Icarus Verilog, OpenVAF, Yosys, Magic, Netgen, KLayout, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Tcl and the SKY130 kit under `$PDK_ROOT`, and gnuplot for `make plots`. signoff judges what the project has built and ends with one verdict line. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which is the present state.

| Folder | Contents |
|---|---|
| xschem | leaf cells: ota_core, adaptive_bias, cmfb, bias_tree, vcm_ref, tgate, comparator |
| netlist | hand-written SPICE levels: ota, biquad, gigquad |
| rtl, synth | test_ctrl in SystemVerilog and its synthesis into sky130_fd_sc_hd |
| flow | test_ctrl's configuration, constraints and script for the OpenROAD flow |
| model | the OTA's Verilog-A model |
| benches | ngspice decks, one a bench, and their shared harness |
| scripts | Tcl measurements that turn a run's data into figures, the model's fit, the logic bench's checks and the datasheet's table |
| plots | gnuplot scripts of the datasheet's plots |
| layout | the OTA's Magic script and its extraction script |
| tests | unit tests of the measurements with their inputs in tests/cases, and the planted faults in tests/faults |
| signoff | the configurations of the filter and of the drawn OTA, the copy of the locked limits, and the pending list |
| crossings, curves, mismatch | the configurations of the runs outside CI |
| doc | datasheet, design review, and a note on each design failure |
