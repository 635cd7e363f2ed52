# THD against amplitude

Hand-written test record whose second row holds text where a number belongs.

| Source (mVpp) | OUT (mVpp) | THD (%) | H2 (%) | H3 (%) | Against 1 % |
|---|---|---|---|---|---|
| 20 | 19.4 | 0.210 | 0.205 | 0.020 | met |
| 40 | 38.8 | n/a | 0.410 | 0.050 | met |
