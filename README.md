# ortus-wake

ortus-wake is a tracking band-pass wake-up detector for the 10 to 90 kHz
low-frequency receiver of an automotive access and tyre-monitoring chip. An
eight-path charge-sharing switched-capacitor filter, centred at the clock
divided by eight, feeds a two-stage Miller op-amp follower and a StrongARM
comparator. The comparator fires against a threshold from a 5-bit res_high_po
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

Every figure below comes from the schematic (no layout is drawn yet), from the
CI run of `signoff run signoff/ortus_wake.toml` unless the Run column names a
`signoff sim` run.

| Row | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| rejection at 1.25 fc, fc = 90 kHz | >= 14 dB (stretch 20, extracted) | 20.69 dB | 20.74 dB | 20.63 dB | rejection |
| centre gain spread, 10 against 90 kHz (post-processing rerun on the CI run's waveforms) | <= 1.5 dB | 0.62 dB | 0.01 dB | 1.45 dB | centre_gain |
| missed cycles of the 50 mV tone after the 40th | 0 | 0 | 0 | 0 | wake |
| fires during the 20 mV tone | 0 | 0 | 0 | 0 | wake |
| wakes from reset to the first tone | 0 | 0 | 0 | 0 | wake |
| threshold above vmid, before and after trim | printed | 33.5 / 32.4 mV (no mismatch); 33.0 to 34.1 / 27.8 to 29.0 mV (samples) | 32.0 to 33.1 / 25.4 to 29.5 mV | 35.0 to 36.3 / 30.3 to 31.5 mV | wake |
| follower phase margin, smaller of both clock states | >= 55 deg | 71.0 deg | 74.9 deg | 67.7 deg | follower_pm |
| supply current at 1.8 V, 27 C, fc = 90 kHz | <= 85 uA | 13.1 uA | 12.0 uA | 14.8 uA | supply (tt, ss, ff process) |
| sample / share / read switch at vmid + 76 mV | <= 450 / 500 / 1800 kOhm | 10 / 15 / 12 | 60 / 84 / 69 | 4 / 5 / 5 | path, `signoff sim` |
| read-bus capacitance, centre gain G | <= 40 fF, >= 0.93 | 23.7 fF, 0.967 | 26.7 fF, 0.967 | 22.7 fF, 0.963 | path, `signoff sim` |
| DAC tap to vth, settling after 8 codes | <= 2500 kOhm, <= 0.4 mV | 61 kOhm, 0.002 mV | 367 kOhm, 0.035 mV | 26 kOhm, 0.001 mV | dac, `signoff sim` |
| loaded Q, model agreement | 15 to 30, <= 1.5 dB | not built | | | signoff/pending |

The wake rows run at every corner with three fixed-seed mismatch samples, and
once at tt without mismatch; the table gives the worst of each corner.

## Setting up

You need the machine's tools: `signoff` (the sign-off command; only its last
line `SIGNOFF PASS` means signed off, and `SIGNOFF OPEN` means that everything
that failed is listed in `signoff/pending`), ngspice 45 with d_cosim, xschem,
Icarus Verilog 13 and the sky130A PDK under `$PDK_ROOT`. Python packages are
listed in `requirements.txt`.

Run the main job, the wake bench at the typical corner:

```
make wake
```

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
| owmeas/ | measurement code (tone amplitude by DFT over whole cycles, gain, fire counts) |
| scripts/ | generators of the regular schematics |
| signoff/ | configuration, locked limits, open items |
| doc/ | datasheet, design review, design notes |
