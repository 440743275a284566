<!-- =========================================================================
     primitives.md  transistor, pair and guard ring generators
     ========================================================================= -->
# Primitive library

The primitives are drawn by klayout.db code in `betony/primitives/` on the SG13G2 layers and rules of `betony/tech.py`. Each generator returns a cell and writes its SPICE subcircuit from the parameters alone, so LVS compares two independent descriptions. Every device is made of unit fingers of one w and l.

## 1 Drawing

A transistor row places the gate fingers on one Activ with shared source and drain strips. Every strip carries a column of contacts and a Metal1 strip, and the strips of one net are joined by a Metal2 bar over the row through Via1. The gates of one device are joined by a GatPoly strap with contacts under a Metal1 strap. The derived sizes are given in the following table.

| Item | Size | Rules |
|---|---|---|
| end strip | 0.34 um | Cnt.f + Cnt.a + Cnt.c |
| inner strip | 0.38 um | 2 Cnt.f + Cnt.a |
| least finger width | 0.30 um | Cnt.a + 2 Cnt.c |
| least length | 0.13 um | Gat.a1, Gat.a2 |
| Metal1 strip | 0.21 um | V1.a + 2 V1.c |
| Metal2 bar, pitch | 0.24 um, 0.45 um | Mn.a, Mn.b, Mn.d |
| gate strap | 0.30 um | Cnt.a + 2 Cnt.d |

The primitives are listed in the following table.

| Primitive | Ports | Drawing |
|---|---|---|
| `mos` | d, s on Metal2, g on Metal1 | fingers with the gate strap at the top |
| `pair` | da, db, s on Metal2, ga and gb on Metal1 | A and B interdigitated A..A B..B A..A with even finger counts, a source strip at every change of device, ga strapped at the top and gb at the bottom, and dummy fingers on an island of their own at each end |
| `ptap_ring` | vss on Metal1 | closed Activ ring under pSD with contacts and Metal1 |
| `nwell_ring` | vdd on Metal1 | closed Activ ring without pSD (N+), inside an NWell that covers the ring and its contents |

A dummy has its gate, source and drain under one Metal1 plate, which the case joins to its ring. A PMOS row draws its own pSD (pSD.i) and NWell (NW.c). nSD is never drawn, because the mask flow derives it.

## 2 Cases

The cases in `tests/cases/primitives/` are built into `build/gds/` and `build/cells/` by `make` and listed in `signoff/primitives.toml`. Each is drawn inside its ring at 0.5 um clearance, so it meets LU.a and LU.b alone. The cases are given in the following table.

| Case | Primitive | Type | w / l (um) | Fingers | Ring width (um) |
|---|---|---|---|---|---|
| mos_n1 | mos | nmos | 2.0 / 1.0 | 4 | 0.5 |
| mos_n2 | mos | nmos | 0.3 / 0.13 | 1 | 0.3 |
| mos_p1 | mos | pmos | 1.5 / 0.5 | 2 | 0.5 |
| mos_p2 | mos | pmos | 0.3 / 0.13 | 1 | 0.3 |
| pair_n1 | pair | nmos | 2.5 / 2.0 | 2 + 2 | 0.5 |
| pair_p1 | pair | pmos | 2.0 / 1.0 | 4 + 4 | 0.5 |

## 3 Pair match

The pair bench (`benches/primitives/pair.sp`) holds both gates of a pair at one bias (VGS or VSG of 0.5 V) and both drains at 0.6 V, and prints the drain-current difference over the mean current in percent. It runs on the RC-extracted netlists, because the wiring resistance of the source and drain strips is what the drawing can unbalance. The following figures come from `signoff run signoff/primitives.toml` on a fresh clone of commit 15f9c03, against the pair_match limit of 0.2 %.

| Case | tt | ss_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|
| pair_n1 | 0.0029 % | 0.0020 % | 0.0043 % | 0.0026 % | 0.0032 % |
| pair_p1 | 0.0117 % | 0.0094 % | 0.0170 % | 0.0138 % | 0.0098 % |

The bench arithmetic is tested by `tests/test_pair_bench.py` on the schematics at tt. Balanced pairs read zero, and a half drawn 1 % wider reads 1.09 % (NMOS) and 0.92 % (PMOS), where the narrow-width effect of the models accounts for the difference from 1 %.
