# probalun

probalun is a linear, DC-coupled transimpedance front end for a PAM4 optical receiver on IHP
SG13G2 at 1.2 V. A 200 fF photodiode drives a noise-cancelling balun RCG input stage: M1 is a
common-gate device with a common-source booster, and the common-source balun device M3 turns
the input voltage into the opposite current, so the output is differential. A Miller-compensated
Gm-C loop cancels the DC photocurrent through an NMOS sink at the input, and a switched-capacitor
injector lets a production tester drive the input without light. Source followers drive 100 fF
on each output.

## Block diagram

```
          vdd ──┬──────────────┬───────────────┬──────────────┐
               RD1            RL              RD3          bleed (PMOS)
                │ xp           │ g1            │ xn ─────────┘
                M1 (CG) ◄──────┤               M3C (cascode)
                │          M2 (booster)        M3 (CS balun)
   photodiode ──┴── in ────────┴── inb         │
                    │  ▲                        gate = in
                    │  └── pull-down at g1 ◄── common-mode servo ◄── (xp + xn) / 2
                    │
                    ├── sink (fixed mirror part + controlled part) ◄── dc_loop ◄── outp, outn
                    └── dump switch ◄── injector ◄── tclk, inj_en, vref_t

   xp ─► source follower ─► outp (100 fF)        iref (20 uA) ─► bias_tree ─► every block
   xn ─► source follower ─► outn (100 fF)        test_en ─► dc_loop
```

| block | file | contents |
|---|---|---|
| `rcg_core` | `cells/rcg_core.sp` | M1, M2 with its cascode and load, M3 with its cascode, RD1 and RD3, the xn bleed, the booster-node pull-down and the common-mode servo that sets I1 |
| `out_buffer` | `cells/out_buffer.sp` | two NMOS followers and their sinks |
| `dc_loop` | `cells/dc_loop.sp` | Gm-C Miller integrator, control transconductor, filtered sink gate, test-mode switches, the sink on `in` |
| `injector` | `cells/injector.sp` | C_inj (cap_cmim), charge and bootstrapped dump switches, non-overlapping phases |
| `bias_tree` | `cells/bias_tree.sp` | cascoded mirrors from `iref`, one 10 uA line per consumer |
| `probalun` | `cells/probalun.sp` | the top level with the estimated wire loads |

## Ports

| port | direction | function |
|---|---|---|
| `in` | input | photodiode anode (cathode on vdd) |
| `outp`, `outn` | output | differential output, 100 fF load each |
| `iref` | input | 20 uA reference current into the pin |
| `test_en` | input | 1 parks the DC loop and puts the sink on a fixed mirror bias |
| `inj_en` | input | 1 lets `tclk` run the injector, 0 holds the dump switch off |
| `tclk` | input | tester clock, up to 100 MHz |
| `vref_t` | input | injector charge reference, 1.0 V |
| `vdd`, `vss` | supply | 1.14 to 1.26 V |

## Results

Every figure below comes from `signoff run signoff/probalun.toml` on the schematic netlists
(no block is drawn yet), at tt (1.2 V, 27 C), ss_cold (ss, 1.14 V, -20 C, wcs passives) and
ff_hot (ff, 1.26 V, 85 C, bcs passives). Where a row is taken at 0 and 300 uA DC, the worst of
the two is given.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| transimpedance (dBOhm) | >= 60 | 61.78 | 61.50 | 61.58 | met, schematic |
| bandwidth (MHz) | >= 600 | 742 | 836 | 706 | met, schematic |
| peaking (dB) | <= 1.5 | 0.46 | 1.22 | 0.26 | met, schematic |
| THD, 400 uA pp at 100 MHz (%) | <= 2 | 3.50 | 4.19 | 3.08 | unmet, schematic |
| input noise, 0.1 to 1000 MHz (uA rms) | <= 1.2 | 0.59 | 0.50 | 0.63 | met, schematic |
| offset, \|mean\| + 3 sigma of 30 seeds (mV) | <= 20 | 4.50 | | | met, schematic |
| DC loop phase margin (deg) | >= 60 | 77.1 | 75.4 | 78.1 | met, schematic |
| RCG loop phase margin (deg) | >= 45 | 180 | 130 | 180 | met, schematic |
| test-mode line error (%) | <= 2 | 0.12 | 0.11 | 0.05 | met, schematic |
| idle power (mW) | <= 6 | 2.79 | | | met, schematic |
| PAM4 eye, smallest of three (mV) | >= 60 | 137 | 124 | 139 | met, schematic |
| injector leakage at 85 C (nA), stretch | <= 5 | 0.37 | 0.04 | 1.71 | met, schematic |
| model bandwidth error (%) | <= 10 | | | | model not built |

The specification requires transimpedance, bandwidth, peaking, THD and noise on the extracted
core. The core is not drawn yet, so these rows stay open in `signoff/pending` even where the
schematic meets them. An RCG phase margin of 180 degrees means the local loop gain stays below
unity at every frequency (its peak is -0.7 dB at tt and -1.8 dB at ff_hot), so the loop has no
crossover. At ss_cold it crosses unity at 343 MHz with 130 degrees of margin.

## Running it

You need ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT`, `signoff`, GNU make and Python 3 with
numpy, scipy and pytest (`.ci/run` installs the Python packages into `build/venv`).

```
make          # run every sign-off configuration in signoff/
make test     # pytest, then signoff run on every configuration, then print signoff/pending
```

`signoff` is the project's sign-off tool and is not part of this repository. Its last line
decides: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on
the pending list, and `SIGNOFF FAIL` or `SIGNOFF ERROR` fails CI.

While you work on one testbench, run it at one corner:

```
signoff sim signoff/probalun.toml thd --corner tt
make margins    # Vds - Vdsat of every stacked device over the photocurrent range, three corners
make crossings  # each block's shortest testbench at the five crossing corners, into doc/crossings.md
```

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block, and the top level |
| `benches/` | plain ngspice testbenches, one per figure, and the shared fixture |
| `measure/` | Python measurement code that the testbenches call as their post step |
| `tests/` | pytest tests of the measurement code, with the case generator and decks in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review and design notes |

`benches/pam4_stimulus.sp` and `benches/pam4_prbs7.sym` are generated by `make stimulus`
(`measure/pam4.py`).
