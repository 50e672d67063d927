* enable, trim and mode pins from the supply through 1 kohm
vpen pen 0 {vdd}
ren pen EN 1k
vptrim2 ptrim2 0 {vdd*floor(trim_code/4)}
rtrim2 ptrim2 TRIM2 1k
vptrim1 ptrim1 0 {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
rtrim1 ptrim1 TRIM1 1k
vptrim0 ptrim0 0 {vdd*(trim_code - 2*floor(trim_code/2))}
rtrim0 ptrim0 TRIM0 1k
vplp plp 0 {vdd*lp}
rlp plp LP 1k
