# THD against amplitude

Hand-written test record whose last row calls a THD over the limit met.

| Source (mVpp) | OUT (mVpp) | THD (%) | H2 (%) | H3 (%) | Against 1 % |
|---|---|---|---|---|---|
| 20 | 19.4 | 0.210 | 0.205 | 0.020 | met |
| 200 | 190.1 | 2.500 | 2.480 | 0.300 | met |
