# Floating nodes of the gain stage in power-down

With en low, the CMFB tail (tail) and the CMFB diode (oa) of pga_core were
held by leakage alone, and an operating point at slow_cold had converged only
through ngspice's transient fallback.

## Cause

Power-down pulled the bias lines, Y, X and the cascode line to their off
rails, but several nodes between two off devices had no path to a rail. We
checked every node of pga_core and input_bias in an operating point with
en = 0, from a scratch deck that instantiates both cells as the gain bench
does, with en at 0 V, run by `signoff sim` from a scratch configuration
outside the repository (`--corner slow_cold` and `--corner slow_cold --at
vdd=3.6`, schematic). The nodes that did not sit at a rail were:

| Node | Between | slow_cold, 3.0 V | slow_cold, 3.6 V |
|------|---------|------------------|------------------|
| tail | CMFB pair sources and XMB2 | 2.30 V | 2.80 V |
| oa | CMFB diode XPE1 and XME1 | 2.85 V | 3.44 V |
| dfp, dfn | fixed mirror units and their cascodes | 0.75 V | 0.95 V |
| dsp, dsn | switched units and their cascodes | 1.12 V | 1.38 V |
| dkp, dkn | complement sources and their cascodes | 0.83 V | 1.04 V |

In input_bias, vr sits between the two diode-connected replica devices
(XM1R, XMFR) and was held only by them.

## Fix

Each of these nodes has a minimum-size switch (1/0.5 um) to its off rail.
tail and oa go to VDD through PMOS devices on en, which leaves the CMFB pair
and its diode with no gate drive and no current path. The cascode source
nodes and vr go to VSS through NMOS devices on enb. With the switches, every
node of both cells sits within 5 mV of a rail at both corners, and the
operating point converges without the transient fallback.

The same deck at `--corner fast_hot` (125 C) gives 20 nA from the pga_core
supply and 1.1 nA from the input_bias supply in power-down, against 16 nA and
1.1 nA before (schematic).
