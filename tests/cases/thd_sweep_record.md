# THD against amplitude

Hand-written test record in the form that make thd-sweep writes. The channel simulates ccii extracted from its layout, bias and capbank from their schematics.

The figures come from the run `thd-case` of no commit.

| Source (mVpp) | OUT (mVpp) | THD (%) | H2 (%) | H3 (%) | Against 1 % |
|---|---|---|---|---|---|
| 40 | 38.8 | 0.420 | 0.410 | 0.050 | met |
| 20 | 19.4 | 0.210 | 0.205 | 0.020 | met |
| 100 | 96.5 | 1.080 | 1.070 | 0.080 | missed |

## Misses

- 100 mVpp: THD 1.080 % against 1 %.
