# ortus-wake

ortus-wake is a tracking band-pass wake-up detector for the 10 to 90 kHz
low-frequency receiver of an automotive access and tyre-monitoring chip. An
eight-path charge-sharing switched-capacitor filter, centred at the clock
divided by eight, feeds a two-stage Miller op-amp follower and a StrongARM
comparator with a two-stage preamplifier. The comparator fires against a threshold from a 5-bit res_high_po
string DAC, which a SystemVerilog block trims at power-up. The IP is built in
SKY130 1.8 V devices and works over 1.62 to 1.98 V and -40 to 125 C.

```
             vmid (own divider, decoupled) ─────────► to the coil's cold end
coil ──► vin ──► ow_path_array ──► rd ──► ow_follower ──► vout ──► ow_comparator ──► fire ──┐
                   ▲ ph[7:0], phb[7:0]                      inn ▲      ▲ strobe              │
clk_in ──► ow_clockgen ─────────────────────────────────────────┼──────┘                     ▼
rst_n ───►     (precharge while rst_n is low)               vth │        ow_trim ──► trim_done ──► AND ──► wake
                                                           ow_dac ◄─ code[4:0], trim ─┘
```

## Results

Every figure below comes from the CI run of `signoff run` on commit 087ed5e
(fresh clone, empty HOME, SIGNOFF OPEN on `signoff/ortus_wake.toml` with
every failing item on `signoff/pending`, SIGNOFF PASS on
`signoff/ow_path_array.toml`), with the path array as its extracted layout and
the other blocks as schematics. Every gain is taken from the follower output
2 ns before each comparator decision, against the filter input.

| Row | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| rejection at 1.25 fc, fc = 90 kHz | >= 14 dB (stretch 20) | 20.46 dB | 20.49 dB | 20.34 dB | rejection |
| rejection at 0.75 fc, smaller of fc = 90 and 10 kHz | >= 14 dB | 20.02 dB | 20.10 dB | 19.97 dB | centre_gain |
| centre gain spread, 10 against 90 kHz | <= 1.5 dB | 0.050 dB | 0.040 dB | 0.064 dB | centre_gain |
| missed cycles of the 50 mV tone after the 40th | 0 | 0 | 0 | 0 | wake |
| fires during the 20 mV tone | 0 | 0 | 0 | 0 | wake |
| wakes from reset to the first tone | 0 | 0 | 0 | 0 | wake |
| phase errors in every receiver run | 0 | 0 | 0 | 0 | rejection, centre_gain, supply, wake |
| threshold after trim above the trip point, at the decisions | printed | 31.66 mV (no mismatch); 29.06 to 35.55 mV (samples) | 26.20 to 31.71 mV | 31.95 to 39.36 mV | wake |
| 50 mV peak from the nearest decision, at the follower output | 22.5 +- 1 deg | 22.23 to 22.29 deg | 22.32 to 22.39 deg | 21.84 to 21.94 deg | wake |
| trimmed at 1.62 V with +18 mV of offset, run at 1.98 V: missed 50 mV cycles, 20 mV fires, wakes | 0, 0, 0 | 0, 0, 0 | | | wake_cross_supply |
| comparator at the receiver benches' integration: wrong decisions, hysteresis | 0, within +-0.5 mV | 0, 0 mV | 0, 0 mV | 0, 0 mV | comparator_step |
| follower phase margin, smaller of both clock states | >= 55 deg | 70.3 deg | 74.3 deg | 66.8 deg | follower_pm |
| supply current at 1.8 V, 27 C, fc = 90 kHz | <= 85 uA | 22.4 uA | 20.4 uA | 25.6 uA | supply (tt, ss, ff process) |
| sample / share / read switch at vmid + 76 mV | <= 450 / 500 / 1800 kOhm | 11.5 / 16.3 / 13.3 | 43.3 / 60.1 / 49.3 | 7.2 / 10.3 / 8.4 | path |
| read-bus capacitance, centre gain G | <= 40 fF, >= 0.93 | 30.0 fF, 0.963 | 32.9 fF, 0.963 | 29.0 fF, 0.959 | path |
| DAC tap to vth, settling after 8 codes | <= 2500 kOhm, <= 0.4 mV | 61 kOhm, 0.000 mV | 367 kOhm, 0.001 mV | 26 kOhm, 0.000 mV | dac |
| clock recovery from all 16 states, walk mismatch | <= 8, 0 | 5, 0 | 5, 0 | 5, 0 | clockgen |
| path array alone, rejection at 1.25 fc | >= 14 dB | 20.17 dB | 20.22 dB | 20.11 dB | path_array (extracted) |
| path array alone, 1.25 fc less 0.75 fc rejection | within +-0.5 dB | 0.058 dB | 0.062 dB | 0.094 dB | path_array (extracted) |
| extracted capacitance from rd to vin | <= 1 fF | 0.61 fF | | | path_array_wiring |
| loaded Q, model agreement | 15 to 30, <= 1.5 dB | not built | | | signoff/pending |

The wake rows run at every corner with three fixed-seed mismatch samples, and
once at tt without mismatch; the table gives the worst of each corner. The
path array rows come from `signoff/ow_path_array.toml`, which reads the
rd-to-vin capacitance once, because the extraction does not change with the
corner. That CI took 22 min 17 s on eight cores and 123 CPU-minutes of user
time, about 1 h 3 min on two cores; a second one, of bef829a, gave the same
figures in 19 min 55 s and 108 CPU-minutes. The CIs of f84c0ee and 54f3c50,
on a slower machine, made the same iterations and figures in 38 min 59 s and
47 min 22 s, and 200 and 271 CPU-minutes: about 1 h 40 min and 2 h 15 min on
two cores.
The crossing corners (`make crossings`) and the clock generator's count at
coarse integration steps (`make steps`) are in `doc/design_notes.rst`; the
conditions of use (supply steps, a supply change after the trim, a field
during the trim) are in `doc/datasheet.rst`.

## Setting up

You need the machine's tools: `signoff` (the sign-off command; only its last
line `SIGNOFF PASS` means signed off, and `SIGNOFF OPEN` means that everything
that failed is listed in `signoff/pending`), ngspice 45 with d_cosim, xschem,
Icarus Verilog 13 and the sky130A PDK under `$PDK_ROOT`. Python packages are
listed in `requirements.txt`.

`spice/ortus_wake.spice` reaches its wire loads and the trim logic's compiled
model (`make rtl` builds `build/rtl/ow_trim_cosim.vvp`) through `$ROOT`, which
`signoff` sets to the project's root in its decks. In a deck of your own, with
`ROOT` set in the environment, ngspice expands it in `.include` but not inside
`sim_args`: write your copy's path in place of `$ROOT` in the `d_cosim` model
line. Otherwise ngspice prints "Unable to open input file", leaves the trim
logic with no inputs or outputs ("mismatched XSPICE/co-simulator input counts:
3/0") and still exits with status 0, so code0 to code4, trim and trim_done are
undriven.

Run the main job, one wake record at the typical corner without mismatch
(power-up, trim, then the 20 mV and 50 mV tones at fc = 90 kHz):

```
make wake
```

It takes about 8 minutes of one core. The figures are printed at the end, and
the run's folder is `build/signoff/ortus_wake/spec/wake/tt`.

Pass the tests (measurement tests under pytest, then `signoff run` on every
configuration):

```
make test
```

`.ci/run` installs the packages and runs `make test`.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vin | input | filter input, from the coil's hot end |
| vmid | output | mid-rail reference for the coil's cold end |
| clk_in | input | 80 to 720 kHz, 40 to 60 % duty; fc = clk_in / 8 |
| rst_n | input | low: every switch closed, trim code 20 |
| wake | output | comparator decision, gated by trim_done |
| trim_done | output | high once the power-up trim has finished |
| code0 to code4 | output | trimmed DAC code |

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols |
| spice/ | hand-written top level `ortus_wake.spice`, estimated wire loads, bench parts (coil, stimulus) |
| rtl/ | `ow_trim` and its d_cosim wrapper |
| benches/ | ngspice decks |
| owmeas/ | measurement code (gains from vout at the comparator's decisions against vin, fire counts, wiring capacitance) |
| scripts/ | generators of the regular schematics |
| signoff/ | configuration, locked limits, open items |
| crossings/, stress/ | configurations of the runs outside CI (`make crossings`, `make steps`) |
| doc/ | datasheet, design review, design notes |
