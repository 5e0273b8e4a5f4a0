* bench reference sources

* 0.8, 0.4 and 0.6 V through 10 ohm, with the board's 100 pF
.subckt bench_references vrefp vrefn vcm
vp srcp 0 0.8
vn srcn 0 0.4
vc srcc 0 0.6
rp srcp vrefp 10
rn srcn vrefn 10
rc srcc vcm 10
cp vrefp 0 100p
cn vrefn 0 100p
cc vcm 0 100p
.ends bench_references
