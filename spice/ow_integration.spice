* Integration of the receiver benches (bench part)
* Included by spice/ow_bench.spice and the benches that copy its setting. The clock
* generator's decks set the same options from .control, because they change setting
* between runs.
.option method=trap trtol=7 reltol=2e-3 vntol=1e-5 bypass=1
.options klu
