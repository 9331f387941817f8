# Offset breakdown by part

The dc bench is run with the kit's mismatch left on in one part of the filter and switched off
(mm_ok=0) everywhere else. Each switched-off instance gets a dummy resistor beside it that
takes the same number of random draws (24 for a MOS instance, 3 for rppd and rhigh, 2 for
cap_cmim), so every part sees exactly the draws it has in the whole-part run with the same
seed. The parts then add per sample, and the residue against the whole-part run shows what
the split misses. `python3 benches/offset_breakdown.py draws` checks those counts against the
kit.

`make offset-breakdown` runs the tables of one revision, at ss_cold and tt. Each part is one `signoff sim
signoff/biquad.toml dc --corner CORNER --samples 16` on a copy of the netlists, started by
the command in its row, and the runs are kept in build/offset. The capacitors are in no part,
because they carry no DC current. Every figure is from the schematic netlists, and the
offset is the dc bench's vos_mv minus its value with no mismatch.

## Current revision

`make offset-breakdown` was run on commit "startup bench: dead-circuit line at half of this
revision's 2.4 mA" (schematic netlists: CCCS nMOS mirror units 5u/3u, RVCN 23.6k, vtoi pair
units 112u/1.4u, see the design note "Offset of the CCCS mirrors"). The tables are copied
from its output; each row's command is as in the sections below, with the part's name.

### ss_cold

No mismatch: +0.000 mV. Whole part, 30 samples: mean +0.636 mV, sigma 2.528 mV, |mean| +
3 sigma 8.22 mV.

| part | sigma (mV) | mean shift (mV) | share of the whole variance (%) |
| --- | --- | --- | --- |
| vtoi pair M1A-D, M2A-D | 0.467 | +0.010 | 3.4 |
| vtoi degeneration R1, R2 | 0.159 | +0.005 | 0.4 |
| vtoi tail MREF, MTAIL | 0.000 | -0.000 | 0.0 |
| cccs input mirror M21, M22 | 1.532 | -0.224 | 36.7 |
| cccs copy M31, M32 | 0.899 | -0.239 | 12.7 |
| cccs nMOS mirror input M41, M42 | 1.194 | +0.409 | 22.3 |
| cccs nMOS mirror output M51, M52 | 0.775 | +0.049 | 9.4 |
| cccs pMOS output M61, M62 | 0.795 | +0.090 | 9.9 |
| cccs cascodes | 0.043 | +0.006 | 0.0 |
| cccs regulated inputs | 0.097 | +0.026 | 0.1 |
| cccs sources Mps1, Mps2 | 0.146 | -0.081 | 0.3 |
| cccs split cascodes Mcmc1, Mcmc2 | 0.373 | +0.079 | 2.2 |
| cccs sink and local bias | 0.000 | -0.000 | 0.0 |
| rcnet | 0.003 | +0.000 | 0.0 |
| cmfb | 0.000 | -0.000 | 0.0 |
| bias | 0.000 | -0.000 | 0.0 |
| quadrature sum of the parts | 2.495 |  | 97.4 |
| per-sample sum of the parts | 2.439 | +0.131 |  |
| whole part, first 16 samples | 2.439 | +0.116 |  |
| whole part minus the sum of the parts | 0.049 | -0.015 |  |

### tt

No mismatch: +0.000 mV. Whole part, 30 samples: mean +0.568 mV, sigma 2.442 mV, |mean| +
3 sigma 7.89 mV.

| part | sigma (mV) | mean shift (mV) | share of the whole variance (%) |
| --- | --- | --- | --- |
| vtoi pair M1A-D, M2A-D | 0.466 | +0.008 | 3.6 |
| vtoi degeneration R1, R2 | 0.189 | +0.006 | 0.6 |
| vtoi tail MREF, MTAIL | 0.000 | -0.000 | 0.0 |
| cccs input mirror M21, M22 | 1.559 | -0.194 | 40.7 |
| cccs copy M31, M32 | 0.863 | -0.268 | 12.5 |
| cccs nMOS mirror input M41, M42 | 1.149 | +0.398 | 22.1 |
| cccs nMOS mirror output M51, M52 | 0.752 | +0.044 | 9.5 |
| cccs pMOS output M61, M62 | 0.787 | +0.091 | 10.4 |
| cccs cascodes | 0.055 | +0.009 | 0.1 |
| cccs regulated inputs | 0.080 | +0.011 | 0.1 |
| cccs sources Mps1, Mps2 | 0.140 | -0.082 | 0.3 |
| cccs split cascodes Mcmc1, Mcmc2 | 0.376 | +0.083 | 2.4 |
| cccs sink and local bias | 0.000 | -0.000 | 0.0 |
| rcnet | 0.006 | +0.001 | 0.0 |
| cmfb | 0.000 | -0.000 | 0.0 |
| bias | 0.000 | -0.000 | 0.0 |
| quadrature sum of the parts | 2.470 |  | 102.3 |
| per-sample sum of the parts | 2.398 | +0.107 |  |
| whole part, first 16 samples | 2.399 | +0.091 |  |
| whole part minus the sum of the parts | 0.057 | -0.015 |  |

Against the revision below, the vtoi pair fell from 0.95 to 0.47 mV and the nMOS mirror
(M41, M42 and M51, M52 together) from 2.0 to 1.4 mV, as the attempts planned. The pMOS mirror
is now the largest part: the input diodes M21 and M22 alone give 37 to 41 % of the variance,
and with the copies M31, M32 and M61, M62 the pMOS side gives 59 to 64 %. The residue is
0.05 to 0.06 mV of sigma, as before. The sign-off of CI on the commit before (rcnet, cmfb and cccs
extracted, 30 samples) gave its worst, 8.5 mV at 3 sigma, at ss_hot, a corner that these
schematic tables do not cover, so the layout's share is not split here.

## First breakdown

These tables are from the schematic netlists as they stood before the attempts in the design
note "Offset of the CCCS mirrors" (mirror units 10u/1u pMOS and 5u/2u nMOS, vtoi units
56u/0.7u).

### ss_cold

No mismatch: +0.000 mV. Whole part, 30 samples: mean +0.856 mV, sigma 2.979 mV, so
|mean| + 3 sigma is 9.79 mV (`python3 benches/offset_breakdown.py parts --corner ss_cold`).

| part | sigma (mV) | mean (mV) | share of the variance (%) |
|---|---|---|---|
| vtoi pair M1A-D, M2A-D | 0.953 | +0.011 | 10.2 |
| vtoi degeneration R1, R2 | 0.156 | +0.005 | 0.3 |
| vtoi tail MREF, MTAIL | 0.000 | 0.000 | 0.0 |
| cccs input mirror M21, M22 | 1.496 | -0.219 | 25.2 |
| cccs copy M31, M32 | 0.879 | -0.233 | 8.7 |
| cccs nMOS mirror input M41, M42 | 1.690 | +0.571 | 32.2 |
| cccs nMOS mirror output M51, M52 | 1.103 | +0.073 | 13.7 |
| cccs pMOS output M61, M62 | 0.777 | +0.088 | 6.8 |
| cccs cascodes | 0.058 | +0.006 | 0.0 |
| cccs regulated inputs | 0.172 | +0.060 | 0.3 |
| cccs sources Mps1, Mps2 | 0.143 | -0.079 | 0.2 |
| cccs split cascodes Mcmc1, Mcmc2 | 0.359 | +0.076 | 1.5 |
| cccs sink and local bias | 0.000 | 0.000 | 0.0 |
| rcnet | 0.005 | -0.001 | 0.0 |
| cmfb | 0.000 | 0.000 | 0.0 |
| bias | 0.000 | 0.000 | 0.0 |
| quadrature sum of the parts | 2.967 | | 99.2 |
| whole part, first 16 samples | 2.995 | +0.343 | |
| whole part minus the per-sample sum | 0.055 | -0.016 | |

Each row is `python3 benches/offset_breakdown.py parts --corner ss_cold --samples 16 "PART"`
with the part's name as written in the first column.

### tt

No mismatch: 0.000 mV. Whole part, 30 samples: mean +0.770 mV, sigma 2.915 mV, |mean| +
3 sigma 9.51 mV (`python3 benches/offset_breakdown.py parts --corner tt`).

| part | sigma (mV) | mean (mV) | share of the variance (%) |
|---|---|---|---|
| vtoi pair M1A-D, M2A-D | 0.967 | +0.001 | 11.0 |
| vtoi degeneration R1, R2 | 0.186 | +0.006 | 0.4 |
| vtoi tail MREF, MTAIL | 0.000 | 0.000 | 0.0 |
| cccs input mirror M21, M22 | 1.527 | -0.190 | 27.5 |
| cccs copy M31, M32 | 0.845 | -0.263 | 8.4 |
| cccs nMOS mirror input M41, M42 | 1.639 | +0.559 | 31.6 |
| cccs nMOS mirror output M51, M52 | 1.078 | +0.068 | 13.7 |
| cccs pMOS output M61, M62 | 0.771 | +0.089 | 7.0 |
| cccs cascodes | 0.070 | +0.009 | 0.1 |
| cccs regulated inputs | 0.162 | +0.044 | 0.3 |
| cccs sources Mps1, Mps2 | 0.137 | -0.080 | 0.2 |
| cccs split cascodes Mcmc1, Mcmc2 | 0.359 | +0.079 | 1.5 |
| cccs sink and local bias | 0.000 | 0.000 | 0.0 |
| rcnet | 0.010 | -0.002 | 0.0 |
| cmfb | 0.000 | 0.000 | 0.0 |
| bias | 0.000 | 0.000 | 0.0 |
| quadrature sum of the parts | 2.939 | | 101.7 |
| whole part, first 16 samples | 2.932 | +0.306 | |
| whole part minus the per-sample sum | 0.058 | -0.016 | |

Each row is `python3 benches/offset_breakdown.py parts --corner tt --samples 16 "PART"`.

## Reading the first breakdown

The parts add up to the whole. The per-sample residue is 0.06 mV sigma at both corners, and
its largest single value is 0.14 mV, so the offset is linear in the draws and no part is left
out. The earlier split of the first cut, which added to 2.6 mV against 3.3 mV, switched
mismatch off without the dummy draws. That moves the draws of every later instance, so its
groups did not see the draws of the whole-part run. It was not rerun in that form.

The no-mismatch offset is zero, and no part has a mean shift outside its own sampling spread
(sigma over 4 for 16 samples). The +0.8 mV mean of the whole-part runs is a sampling effect of
the same kind, but the row counts it as it stands.

Five mirror pairs give 87 % of the variance, 2.7 mV of sigma. The nMOS mirror M41 and M51
(10 um2 units at about 0.4 V of overdrive, with the larger threshold mismatch of the kit's
nMOS) is the largest. The input diodes M21 and M22 count twice, because an error in the diode
moves both copies of its half, the pMOS copy into the other half's B node and the nMOS path
into its own. The vtoi pair gives 1 mV.

In the CCCS the split cascodes Mcmc1 and Mcmc2 share one source at the single sink Mcm, so
they act as a current splitter. Their threshold mismatch moves the split, which is a
differential current at B. Mps1 and Mps2 add their mismatch current at B directly. Together
they give 0.39 mV, less than their budget of 0.5 mV. Mcm, Mrep and Mcr carry no differential
current and give nothing.
