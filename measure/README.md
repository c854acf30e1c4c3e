# Measurement scripts

The ngspice benches of probalun write their waveforms with `wrdata`, and one Python script per analysis turns a data file into the figures that the limits in `signoff/probalun.limits.toml` judge. Every script reads its file through `wrdata.py`, prints its figures as `name = value` lines on stdout and reports progress on stderr. The scripts need Python 3.11 and numpy, `model.py` also needs scipy and `plots.py` matplotlib.

## Writing the data

Write every file after these settings in the `.control` section:

```
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata out.dat vdiff
```

ngspice prints 9 significant digits by default, and near a breakpoint late in a transient two time points a few femtoseconds apart then print as the same time. The reader refuses a scale that does not increase, so you should raise the digits with `numdgt`. Assign every expression to a vector with `let` before writing it, because a name such as `v(a) - v(b)` holds spaces and splits the header line. A complex AC vector is written as two columns of the same name (real, then imaginary), and the reader joins them into one complex column.

## Command lines

| Script | Command line | Input |
|---|---|---|
| `ac.py` | `python3 measure/ac.py FILE [--vector vdiff] [--mid 10e6] [--flat-start 1e5] [--flat-stop 1e8]` | AC sweep of the differential transimpedance in V/A, reaching down to `--flat-start` |
| `thd.py` | `python3 measure/thd.py FILE --freq 100e6 [--periods 10] [--vectors vdiff,xp,xn]` | Transient of a steady sine response |
| `noise.py` | `python3 measure/noise.py FILE (--rt OHMS \| --rt-file FILE) [--start 1e5] [--stop 1e9] [--vector onoise_spectrum] [--groups a,b]` | `.noise` output densities in V/rtHz |
| `noise_groups.py` | `python3 measure/noise_groups.py RAWFILE OUTFILE` | ASCII rawfile of a `noise1` plot, with per-device densities |
| `loop.py` | `python3 measure/loop.py FILE [--vector loop] [--below-unity]` | AC sweep of a complex loop gain |
| `eye.py` | `python3 measure/eye.py FILE --symbols SYMFILE --baud 1e9 --start T0 [--vector vdiff]` | Transient of the PAM4 response |
| `line.py` | `python3 measure/line.py FILE... --freqs 0,25e6,50e6,100e6 [--vector vdiff] [--skip 1e-6]` | One transient per tester-clock frequency, in the order of `--freqs` |
| `plots.py` | `python3 measure/plots.py [--reuse] [--jobs 2] [--build build/plots] [--doc doc]` | The runs it starts with `signoff sim`, or those kept in the build folder with `--reuse` |
| `droop.py` | `python3 measure/droop.py FILE --period 1e-6 --first-rise T0 [--early 15e-9] [--late 490e-9] [--vector vdiff]` | Transient of a square-wave response whose first rising edge is at T0 |
| `settle.py` | `python3 measure/settle.py FILE --band 40e-6 [--vector vdiff] [--start 0] [--window 300e-9,700e-9] [--name NAME]` | Transient of a step response that ends settled |
| `averaging.py` | `python3 measure/averaging.py noise FILE --durations 1e-6,1e-5 [--vector onoise_spectrum]` | `.noise` output density in V/rtHz |
| `averaging.py` | `python3 measure/averaging.py ripple FILE --freq 25e6 [--skip 300e-9] [--vector vdiff]` | Transient at one tester-clock frequency |
| `pam4.py` | `python3 measure/pam4.py prbs7 N [--out SYMFILE]` | None |
| `pam4.py` | `python3 measure/pam4.py pwl --symbols SYMFILE --baud 1e9 --start T0 --lead 2e-6 --low 0 --high 400e-6 --rise 100e-12 [--name ISIG] [--nodes "0 in"] [--out FILE]` | Symbol file |
| `model.py` | `python3 measure/model.py bench [--iph 200e-6]` | The signoff environment of a command bench (`SIGNOFF_DIR`, `SIGNOFF_HEADER`, `SIGNOFF_NETLIST`, `SIGNOFF_CORNER`), `build/model/probalun.osdi`, and the stimuli of `benches/lf_droop.sp` and `benches/pam4_stimulus.sp` |
| `model.py` | `python3 measure/model.py prbs --params JSON [--count 32767] [--baud 1e9] [--start 20e-9] [--low 0] [--high 400e-6] [--rise 100e-12] [--folder build/model/prbs]` | The `model_params.json` of a `model` bench run and `build/model/probalun.osdi` |
| `model.py` | `python3 measure/model.py linearity --params JSON [--amplitudes 50e-6,100e-6,200e-6,300e-6,400e-6] [--folder build/model/linearity]` | The same, and the symbols of `benches/pam4_stimulus.sp` |
| `recovery.py` | `python3 measure/recovery.py FILE... --bands 1e-3,2e-3 [--vector vdiff] [--pin vtest]` | Transients that leave test mode, with the test_en pin's voltage beside the output |
| `null_probe.py` | `python3 measure/null_probe.py fit FOLDER --width 60` | The `run.log` and `null_SCALE.txt` records of the null_probe testbench |
| `null_probe.py` | `python3 measure/null_probe.py run --corner C` | None; it writes a scratch configuration and runs the null_probe testbench on the schematic |

A script exits with 0 only when it has computed every figure. On any failure it prints one `error: ...` line on stderr, prints no figure and exits with 1. A negative option value must be joined with `=` (`--start=-1e-9`).

## Figures

| Script | Figure | Unit | Meaning |
|---|---|---|---|
| `ac.py` | `rt_db` | dBOhm | Transimpedance at the midband frequency, interpolated in log f |
| `ac.py` | `bw_mhz` | MHz | First frequency above the midband where the response is 3 dB below it |
| `ac.py` | `peak_db` | dB | Largest rise above the midband value at or above the midband, 0 if none |
| `ac.py` | `flat_max_db`, `flat_min_db` | dB | Largest and smallest response from `--flat-start` to `--flat-stop`, relative to the midband value |
| `ac.py` | `flat_dev_db` | dB | The larger of `flat_max_db` and `-flat_min_db` |
| `ac.py` | `low_corner_khz` | kHz | First frequency below the midband where the response is 3 dB below it |
| `thd.py` | `thd_pct`, `hd2_pct`, `hd3_pct` | % | Distortion of the first vector over harmonics 2 to 9 |
| `thd.py` | `thd_NAME_pct`, `hd2_NAME_pct`, `hd3_NAME_pct` | % | The same for each further vector |
| `noise.py` | `irn_ua` | uA rms | Output noise over the band divided by `--rt` |
| `noise.py` | `share_GROUP_ua` | uA rms | The same for one device-group density column |
| `eye.py` | `eye_mv` | mV | Smallest of the three eye openings, negative when closed |
| `eye.py` | `eye_low_mv`, `eye_mid_mv`, `eye_high_mv` | mV | Openings between levels 0 and 1, 1 and 2, 2 and 3 |
| `eye.py` | `rlm` | | 3 times the smallest level spacing over the outer spacing |
| `line.py` | `line_err_pct` | % | Largest distance of a mean from the least-squares line, over the step |
| `line.py` | `step_mv` | mV | Mean at the highest frequency minus the mean at the lowest |
| `line.py` | `mean_F_mv` | mV | Mean output at F MHz (`mean_25_mv`, a decimal point written as `p`) |
| `model.py bench` | `bw_err_pct` | % | \|model - transistors\| / transistors of the -3 dB bandwidth at the same corner |
| `model.py bench` | `bw_transistor_mhz`, `bw_model_mhz` | MHz | The two bandwidths, so the sign of the error shows |
| `model.py bench` | `follower_bw_mhz` | MHz | -3 dB point of the transistors' (outp - outn) / (xp - xn), the followers' own response, scanned upward from 10 MHz |
| `model.py bench` | `rt_transistor_db`, `rt_model_db` | dBOhm | Transimpedance at 10 MHz on both |
| `model.py bench` | `lowend_err_db` | dB | Largest \|model - transistors\| of \|Z\| in dB from 1 kHz to 10 MHz, point by point on the shared sweep |
| `model.py bench` | `rlm`, `eye_model_mv` | , mV | RLM and smallest eye of the model's PAM4 record, on the stimulus of the pam4 testbench |
| `model.py bench` | `thd_transistor_pct`, `thd_model_pct` | % | THD of the 400 uA pp, 100 MHz sine on 200 uA DC, on both |
| `model.py bench` | `thd_ratio` | | `thd_model_pct` over `thd_transistor_pct` |
| `model.py bench` | `im3_lower_transistor_dbc`, `im3_upper_transistor_dbc`, `im3_lower_model_dbc`, `im3_upper_model_dbc` | dBc | Products at 2 f1 - f2 (70 MHz) and 2 f2 - f1 (130 MHz) of two 200 uA pp tones at 90 and 110 MHz, against the mean of the two tones |
| `model.py bench` | `im3_err_db` | dB | The larger of the two products' \|model - transistors\| |
| `model.py bench` | `irn_transistor_ua`, `irn_model_ua` | uA rms | Output noise from 100 kHz to 1 GHz divided by `rt`, on both |
| `model.py bench` | `irn_err_pct` | % | (model - transistors) / transistors of that noise, signed |
| `model.py bench` | `droop_transistor_pct`, `droop_model_pct` | % | `droop_pct` of `droop.py` on the square wave of `benches/lf_droop.sp`, on both |
| `model.py bench` | `droop_diff_pct` | % | Model less transistors, in points of the step |
| `model.py bench` | `gin_ms`, `gboost_ms`, `fboost_mhz`, `gcouple_ms`, `fcouple_khz`, `cin_ff`, `ccore_ff` | mS, MHz, kHz, fF | Fitted input conductances, their corners and the two parts of the input capacitance |
| `model.py bench` | `rcore_ohm`, `drise_pct`, `frise_khz`, `drise2_pct`, `frise2_mhz`, `dfall_pct`, `ffall_mhz`, `fcore_mhz`, `qcore`, `fcore3_mhz` | Ohm, %, kHz, MHz | Fitted core: transimpedance, the rises and the fall with their corners, the pole pair and its Q, the third pole |
| `model.py bench` | `afollow`, `ffollow_mhz`, `ffollowz_mhz` | , MHz | Fitted followers: gain, pole and zero |
| `model.py bench` | `a2_per_v`, `a3_per_v2`, `k2_per_a`, `k3_per_a2` | 1/V, 1/V^2, 1/A, 1/A^2 | Fitted curvature at the input and in the core |
| `model.py bench` | `floop_khz`, `ffilter_khz`, `ffilter2_khz` | kHz | Fitted DC loop: unity-gain frequency and two poles |
| `model.py bench` | `noise_white_pa`, `noise_slope`, `noise_servo_pa`, `noise_servo_mhz`, `noise_voltage_nv` | pA/rtHz, , MHz, nV/rtHz | Fitted noise: white density, flicker slope `af`, the servo's plateau and its corner, and the voltage density |
| `model.py prbs` | `rlm`, `eye_mv`, `eye_low_mv`, `eye_mid_mv`, `eye_high_mv` | , mV | As `eye.py`, on a PRBS15 record of the model (a whole period, 32767 symbols, by default) |
| `model.py prbs` | `symbols` | | Symbols whose samples lie in the record, which the eyes use |
| `model.py linearity` | `thd_A_pct`, `hd2_A_pct`, `hd3_A_pct` | % | Distortion of the model at A uA peak-to-peak, 100 MHz |
| `model.py linearity` | `rlm_A` | | RLM of the model's PAM4 record at A uA peak-to-peak, on the symbols of the pam4 testbench |
| `droop.py` | `droop_high_pct`, `droop_low_pct` | % | Sag of the last whole high run and the last whole low run from `--early` to `--late` after their edges, over the step, positive toward the other level |
| `droop.py` | `droop_pct` | % | The larger magnitude of the two |
| `droop.py` | `step_mv` | mV | High level less low level, each at `--early` after its edge, negative for an inverted output |
| `settle.py` | `settle_us` | us | Time from `--start` after which the vector stays within `--band` of its last value |
| `settle.py` | `initial_mv`, `final_mv`, `step_mv` | mV | Value at `--start`, last value, and their difference |
| `settle.py` | `window_share` | | Mean over the window (after `--start`) less the initial value, over the step |
| `averaging.py` | `sigma_uv_Tus` | uV | Standard deviation of a mean over T microseconds (`sigma_uv_10us`) |
| `averaging.py` | `ripple_area_mv_ns` | mV ns | Peak-to-peak of the running integral of the ripple over one clock period |

Vector and group names in figure names are lower case, with any run of other characters than letters, digits and underscores replaced by one underscore.

## How the figures are taken

`ac.py` takes the -3 dB bandwidth and the peaking only upward from the midband, because the DC loop lowers the gain below it. It finds the low corner by scanning downward from the midband and interpolating in log f, so a dip deeper than 3 dB inside the band is reported as the corner. The flat band holds every sweep point between its ends and both ends interpolated in log f. A sweep that starts above `--flat-start`, a `--flat-start` at or above the midband, or a response that never falls 3 dB on the way down is an error. `thd.py` takes the last whole periods that end at the last sample, resamples them linearly onto 512 points per period and reads the harmonic bins of one FFT. It refuses a record with fewer than 20 samples per period. `noise.py` integrates the squared density with trapezoids between the real sweep points and two end points interpolated linearly. Note that trapezoids on a coarse log sweep overestimate a rising density, so you should sweep at 20 points per decade or more.

`eye.py` samples every symbol at every delay from 0 to 5 UI in steps of 1/64 UI, which covers the latency and the sampling phase together. Only symbols whose latest sample lies in the record are used, and at least 16 are needed. The polarity is taken from the sign of the strongest correlation between samples and symbols, and an inverted output is negated before the eyes are opened. The delay with the largest smallest eye is kept, and the earliest one wins a tie. The RLM uses the four level means at that delay (the IEEE 802.3bj form). The 802.3bs form, min(3 ES1, 3 ES2, 2 - 3 ES1, 2 - 3 ES2), can differ when both inner levels move.

`line.py` averages each record over time, not over samples, because ngspice steps are uneven. For a tester-clock frequency above zero the average covers the whole periods after `--skip` that end at the last sample, and for 0 Hz it covers everything after `--skip`.

## Datasheet curves

`plots.py` (`make plots`) runs `signoff sim signoff/probalun.toml BENCH --corner C --samples 0` for the ac testbench at tt, ss_cold and ff_hot, thd, noise and pam4 at tt and testmode at the three corners, each into its own folder under `build/plots`, and draws `transimpedance.png`, `thd_spectrum.png`, `noise_density.png`, `pam4_eye.png` and `testmode_line.png` into `doc/`. It takes every figure through the functions that the rows use (`ac.analyse`, `thd.harmonics`, `noise.band_power`, `eye.eyes`, `line.window_mean` and `line.fit`), so a plot shows the same numbers as the row. Each run's folder keeps the commit it was made at, and each picture's caption names the command, the netlist and that commit. A run that leaves no `values.csv`, or a file that a figure needs and cannot read, stops the script with an error.

## The model bench

`model.py bench` simulates the whole circuit at the corner that signoff gives it, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, with `benches/fixture.sp` and 200 uA DC:

- an operating point and an ac sweep from 1 kHz to 10 GHz of the transimpedance, of v(in) and of (v(xp) - v(xn)) / v(in), and a `.noise` run,
- the DC loop gain of `probalun_open`, broken at the loop's sense inputs,
- a 400 uA pp, 100 MHz sine, with v(in), xp and xn saved,
- two tones of 200 uA pp at 90 and 110 MHz,
- the square wave and the run length of `benches/lf_droop.sp`.

`modelfit.py` fits the input, the core, the followers and the DC loop of `model/probalun.va` each to its own response by complex least squares, the noise to the input-referred density in log power, and the curvature to the sine's harmonics at v(in) and at the output. The parameters and the response each is fitted to are listed in Design notes, section "Model". The script then runs the model in ngspice (`pre_osdi build/model/probalun.osdi`) on the same sweeps and stimuli and on the PAM4 stimulus of the pam4 testbench, and writes the parameters to `$SIGNOFF_DIR/model_params.json` for `make model-prbs` and `make model-linearity`. Its progress lines give the time of each ngspice run, each block's fit and misfit, and the HD2 and HD3 of every node of the sine with their phases. A run takes about a minute per corner, nearly all of it in the transistors' transients.

The script exits with 1 and prints no figure when a block lies more than 5 % rms from its fitted form (0.15 rms in log power for the noise), when more than 30 mV stand between the outputs at the operating point or at the start of a square wave, or when any simulation fails.

`droop.py` places the rising edges of the photocurrent at `--first-rise` plus whole periods and the falling edges half a period later. It reads the last high run and the last low run that end inside the record, so the DC loop's start-up has passed, and interpolates each level linearly between samples. A record without a whole high and low run after the first edge, or a step smaller than 1 mV, is an error.

`settle.py` finds the last sample outside the band about the last value and interpolates the crossing back into the band. It refuses a record that settles in its last tenth, because the last value may not be final there. With `--name` every figure takes the name as a prefix (`power_settle_us`).

`averaging.py noise` weights the squared density with sinc^2(f T), the response of a mean over T, on a fine grid interpolated in log-log between the sweep points. Beyond 20 / T only the average of the weight, 1 / (2 (pi f T)^2), is used. Noise below the sweep's first frequency is left out. `averaging.py ripple` integrates the ripple about its mean over the last whole clock period. A mean over a window that is not a whole number of periods misses part of one period, so its error is at most this figure divided by the window.

## Stimulus files

`pam4.py prbs7` writes one symbol a line. The bits come from x^7 + x^6 + 1 seeded with all ones, each new feedback bit being the output. Two bits make one symbol, first bit as the most significant, in Gray order (00, 01, 11, 10 give 0, 1, 2, 3). `model.py prbs` takes its symbols from `pam4.prbs15_symbols`, the same mapping on x^15 + x^14 + 1.

`pam4.py pwl` writes a current source for `.include`. Its first line is a comment holding the command that made it. The source sits at the mean of `--low` and `--high` from time zero, and each symbol edge is centred on its boundary `T0 + k/baud` with the full `--rise` time, so the 50 % crossing falls on the boundary. `--lead` is the least lead-in the DC loop needs, and a `--start` earlier than `--lead` is refused. With the default `--nodes "0 in"` a positive value drives current into node `in`.

## Tests

Run `python3 -m pytest tests` from the repository root. Only the generator `tests/cases/make_cases.py` and the ngspice decks are kept in `tests/cases/`. At the start of a session the tests write every case into `build/cases/`: the generator writes the synthetic records, and then each deck runs once in ngspice-45 and writes the files named in its title line. A missing ngspice fails the session, and no case file is committed.
