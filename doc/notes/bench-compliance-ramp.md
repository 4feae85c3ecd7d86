# Compliance bench: a slow ramp in place of a DC sweep

The compliance bench first swept the four outputs with `dc` from 0 V to vdd in 10 mV steps. ngspice
needed dynamic gmin stepping at every point of the sweep, as it does for every operating point of the
macro, so one corner took about 10 minutes on a loaded machine. A larger iteration limit (`itl2=400`)
and a run without the bench's `.nodeset` changed nothing.

The bench now ramps the outputs in a transient instead, down to 0 V in 1 ms and up to vdd in 4 ms,
with Gear integration, and takes its figure from the rising ramp. Each corner takes under a minute.
At 0.5 V/ms or less the pins' capacitance carries well under 0.001 % of the output current, and the
figures agree with the DC sweep's:

| Corner | DC sweep | Ramp |
|---|---|---|
| tt | 0.0933 % | 0.0935 % |
| ss_cold | 0.1871 % | 0.1880 % |
| ff_hot | 0.1124 % | 0.1120 % |

Figures are `dev_max_pct`, the largest change of any output over 0.4 V to vdd − 0.4 V from its
mid-rail value at code 32, from the extracted core, in `signoff sim signoff/megref.toml compliance`
with each version of the bench.
