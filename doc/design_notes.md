# ONALT design notes

Design choices and each design failure met while building, with its cause and fix. Figures name
their run and are from the schematic unless stated otherwise.

## Cell choice: 8T XOR comparison kept (design review R2, R3)

Bench: benches/stack.sp as committed, one cell's search stack with its segment's mode switch (BYP on), a
105 fF match line and a 0.42/1.0 um pfet I_REF; `signoff sim signoff/onalt.toml stack --corner C`.

| corner | X level | I_pd at ML = 0.65 VDD | I_REF | C_ML dV_trip / 2 ns | margin |
|---|---|---|---|---|---|
| ss_cold | 0.899 V | 101.1 uA | 5.9 uA | 29.8 uA | +65.4 uA |
| fs_cold | 0.865 V | 79.6 uA | 8.1 uA | 29.8 uA | +41.8 uA |
| tt | 1.160 V | 278 uA | 10.3 uA | 33.1 uA | +234.6 uA |

I_pd >= 50 uA, I_pd >= 4 x I_REF and (I_pd - I_REF) >= C_ML dV_trip / 2 ns hold at both cold
corners with low-Vt pass devices (0.42 um) and a 2 um low-Vt N7, so the 8T XOR cell stays. The
NOR-type fallback is not needed.

## Failures met

- Stack bench, first run: the search-line edge was measured on SL, which stays low for a key bit
  of 0; the measure found nothing. Cause: the miss case (D = 1, S = 0) raises SLB. Fix: the edge
  is taken on SLB.
- Stack bench: `vdd` in the .control block is the node's vector, not the parameter, so the
  budget current printed as a vector. Fix: v(vdd)[0].
- Stack bench: `print` of several scalars in a transient plot writes a table that is not in
  "name = number" form. Fix: echo each figure.

## Not yet run

The tile has not been simulated whole. Open items are listed in signoff/pending.

The figures above come from the stack bench with the committed cells, run in a clean clone at
ss_cold, fs_cold and tt (schematic).
