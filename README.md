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

Every figure comes from the schematic (transistor-level netlists of the xschem cells with estimated wire loads, and kit cells for the logic), from the run `signoff run signoff/gigquad.toml`, which leaves its runs in build/signoff/gigquad/spec/BENCH/CORNER. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high R and C) and ff_hot (1.98 V, 85 C, low R and C).

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Cutoff | 450 to 550 kHz at tt | 511 kHz | 463 kHz | 568 kHz | ac |
| Passband gain at 5 kHz | 0 +/- 0.5 dB | -0.05 dB | -0.05 dB | -0.06 dB | ac |
| THD, 600 mVpp at 5 kHz | -40 dB | -57.2 dB | -39.3 dB, missed | -55.1 dB | thd |
| THD, worst of 10 mismatch samples | -40 dB at tt | -40.5 dB | | | thd |
| Input noise, 100 Hz to 500 kHz, at 85 C | 350 uVrms | 163 uVrms | 187 uVrms | 142 uVrms | noise |
| Supply power at full swing | 250 uW at tt | 216 uW | | | power |
| Test frequency over cutoff | 0.9 to 1.1 | 0.935 | 0.961 | 0.918 | test |
| Test start-up | 50 us | 17.8 us | 14.4 us | 22.3 us | test |
| 5 MHz over 50 kHz tone, transient | -35 dB at tt, -30 dB | -40.2 dB | -41.6 dB | -38.8 dB | function |
| CMFB phase margin | 45 deg | 71 deg | 77 deg | 65 deg | cmfb |
| Outputs within 20 mV of VCM after power-up | 20 us | 1.1 us | 4.4 us | missed, 25 mV off | powerup |

The operating point of the noise run at ff_hot converged only through ngspice's transient fallback, as the run notes.

![Frequency response at tt](doc/plots/frequency_response.png)

![Test mode at tt](doc/plots/test_mode.png)

Both plots are drawn by `make plots` from the tt runs of the last sign-off run.

THD at ss_cold, the power-up figure at ff_hot and the test frequency with the ADC idle (1.10 to 1.11) miss their limits and stand in signoff/pending with their causes, which the design notes in doc/failures explain. The Verilog-A model, the test logic's own bench and flow and the planted circuit and logic faults are not built yet, and stand in signoff/pending too. The OTA layout (doc/layout.rst) passes DRC and LVS in `signoff run signoff/ota.toml`, whose Gm flatness row cannot run on the extracted netlist yet. The datasheet gives the ports and the figures of the cells, and the design review the findings on the plan and the run that covers each.

## Use

`make` netlists the xschem cells, synthesises test_ctrl into kit cells and runs every bench once at the typical corner. `make check` runs the project's own unit tests and then `signoff run signoff/gigquad.toml`, whole, over every corner and the mismatch run; it is the test command of this project and of its CI (`.ci/run`).

The project needs `signoff`, the sign-off command of this workplace, besides xschem, ngspice, Yosys, Tcl and the SKY130 kit under `$PDK_ROOT`. signoff judges what the project has built and ends with one verdict line. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which is the present state.

| Folder | Contents |
|---|---|
| xschem | leaf cells: ota_core, adaptive_bias, cmfb, bias_tree, vcm_ref, tgate, comparator |
| netlist | hand-written SPICE levels: ota, biquad, gigquad |
| rtl, synth | test_ctrl in SystemVerilog and its synthesis into sky130_fd_sc_hd |
| benches | ngspice decks, one a bench, and their shared harness |
| scripts | Tcl measurements that turn a run's data into figures, and plotting |
| tests | unit tests of the measurements, with their inputs in tests/cases |
| signoff | the configuration, the copy of the locked limits, and the pending list |
| doc | datasheet, design review, and a note on each design failure |
