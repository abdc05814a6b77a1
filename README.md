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

RESULTS_TABLE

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
