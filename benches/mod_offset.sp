* sagebrush-mash whole modulator, zero input, with mismatch
.include spice/dacsel.spice
.include spice/int1.spice
.include spice/int2.spice
.include spice/quant1.spice
.include spice/quant2.spice
.include spice/stage2.spice
.include spice/smash_top.spice
.param dcin=0
.include benches/mod_bench.inc
.end
