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

The OTA is drawn (layout/ota.tcl, doc/layout.rst), and every filter bench simulates its extraction in all four places. The extracted column comes from the run `signoff run signoff/gigquad.toml`, which leaves its runs in build/signoff/gigquad/spec/BENCH/CORNER. The schematic column comes from `make schematic`, the same run with the OTA's transistor netlist in all four places and without the planted faults, which leaves its runs in build/signoff/gigquad-schematic. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high R and C) and ff_hot (1.98 V, 85 C, low R and C), and each figure is the worst of them unless a corner is named. signoff's reports label the filter rows "on the schematic" in both runs, because the filter itself is a schematic; the cells.spice file of each run shows which OTA it holds. The datasheet (doc/datasheet.rst) gives every row at every corner.

| Row | Limit | Schematic OTA | Extracted OTA | Bench |
|---|---|---|---|---|
| Cutoff at tt | 450 to 550 kHz | 492.3 kHz | 488.0 kHz | ac |
| Passband gain at 5 kHz | 0 +/- 0.5 dB | -0.020 dB at ss_cold | -0.020 dB at ss_cold | ac |
| THD, 600 mVpp at 5 kHz | -40 dB | -68.5 dB at ss_cold | -66.7 dB at ff_hot | thd |
| THD, worst of 10 mismatch samples at tt | -40 dB | -41.3 dB | -44.6 dB | thd |
| THD, input common mode 50 mV off VCM | -40 dB | -64.6 dB at ss_cold | -63.9 dB at ss_cold | thd_cm |
| Input noise, 100 Hz to 500 kHz, at 85 C | 350 uVrms | 189.1 uVrms at ss_cold | 190.9 uVrms at ss_cold | noise |
| Supply power at full swing, tt | 250 uW | 225.7 uW | 225.7 uW (idle 187.6 uW) | power |
| Test frequency over cutoff | 0.9 to 1.1 | 0.980 to 1.031 | 0.931 to 1.001 | test |
| Test start-up | 50 us | 15.8 us at ff_hot | 14.5 us at ff_hot | test |
| Test amplitude | 600 mVpp | 483 mVpp at ss_cold | 491 mVpp at ss_cold | test |
| 5 MHz over 50 kHz tone, transient | -35 dB at tt, -30 dB | -40.1 dB at tt, -37.9 dB at ff_hot | -40.8 dB at tt, -38.6 dB at ff_hot | function |
| CMFB phase margin | 45 deg | 65.3 deg at ff_hot | 51.4 deg at ff_hot | cmfb |
| Outputs within 20 mV of VCM after power-up | 20 us | 5.0 us at ss_cold | 6.1 us at ss_cold | powerup |
| Model THD against the transistors | 3 dB | 1.76 dB at ff_hot | 1.94 dB at tt | model |
| Model fit residual | 0.03% | 0.024% at ff_hot | 0.024% at ff_hot | model |
| Failed checks of the logic bench | 0 | | 0 of 69 | logic |
| Outputs unknown after reset | 0 | | 0 | logic |
| Setup and hold slack, 5% derate | 0 ns | | 24.26 ns and 0.105 ns | flow |
| Routing, antenna and electrical violations | 0 | | 0 | flow |
| OTA Gm flatness over +/-300 mV | 1% | 5.14%, missed | 5.13%, missed | ota |
| Damping OTA's Gm3t Rt in test mode | 1.8 | 1.15, missed | 1.15, missed | ota_test |

The model rows of the schematic column come from `make schematic_model`, the model bench alone after the model's last change. The logic and flow rows do not depend on the OTA and are given once, from the sign-off run, where the logic bench's model is fitted to the extracted OTA. The Gm flatness of the OTA and Gm3t Rt miss their rows and stand in signoff/pending with their causes, which the design notes in doc/failures explain, together with the fault entry whose slip the test frequency no longer shows and the power-up miss at the sf_cold crossing. Every other row is met at every corner with the extracted OTA, and the four planted faults of the specification (two in the circuit, one in the layout, one in the logic) are caught, the circuit slip of the damping OTA's sense stage by the test amplitude row. The schematic's worst mismatch sample is -41.3 dB and the extracted OTA's -44.6 dB. The two runs draw their samples on different netlists, and each device's draw follows its place in the netlist, so the extracted samples changed when the extraction began to write its devices in sorted order. Both columns were run on the same netlists, the kit's logic cells simulated from their extracted layout in each. `make schematic` ends SIGNOFF FAIL, not OPEN, because it leaves out the planted faults while signoff/pending still lists the fault entry of the sign-off run, which signoff then finds nothing to excuse. The THD benches hold the clock, which the note on THD runs and the logic's clock shows to change no harmonic. The crossings of the specification's ranges, the test bench at 0.5 and 4 MHz and 30 mismatch samples are run by `make crossings`, outside CI (doc/crossings.rst). The last clean-clone run of `.ci/run` took 22 minutes.

![Frequency response](doc/plots/frequency_response.png)

![Test mode at tt](doc/plots/test_mode.png)

![THD against amplitude, model](doc/plots/thd_amplitude.png)

![OTA layout](doc/plots/ota_layout.png)

The plots are drawn by `make plots` with gnuplot from the last sign-off run and `make curves`, and with KLayout from the OTA's GDS.

## Use

`make` netlists the xschem cells, synthesises test_ctrl into kit cells and runs every bench once at the typical corner. `make check` runs the project's own unit tests and then `signoff run signoff/gigquad.toml` and `signoff run signoff/ota.toml`, each whole, over every corner and the mismatch run; it is the test command of this project and of its CI (`.ci/run`). Outside CI, `make schematic` repeats the filter's sign-off run with the OTA's schematic, `make crossings` runs the crossings, `make curves` runs the model filter's THD against amplitude and frequency at each corner, `make plots` redraws the plots and `make datasheet` the datasheet's table of rows from the last runs. `make flow` runs the OpenROAD flow of test_ctrl alone.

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
| crossings, curves | the configurations of the runs outside CI |
| doc | datasheet, design review, and a note on each design failure |
