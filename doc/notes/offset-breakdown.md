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

`make offset-breakdown` was run on commit "cccs schematic: Mps1, Mps2 in eight fingers"
(schematic netlists: every CCCS mirror unit with its 10 kohm source resistor, pMOS units
24u/0.7u, nMOS units 12u/1.4u, split cascodes 6u/2.83u; see the design notes "Offset of the
CCCS mirrors" and "Common-mode holds of A and B"). The degeneration resistors are parts of
their own. The tables are copied from its output; each row's command is as in the sections
below, with the part's name.

### ss_cold

No mismatch: 0.000 mV. Whole part, 30 samples: mean +0.029 mV, sigma 1.375 mV, |mean| +
3 sigma 4.16 mV.

| part | sigma (mV) | mean shift (mV) | share of the whole variance (%) |
| --- | --- | --- | --- |
| vtoi pair M1A-D, M2A-D | 0.466 | +0.010 | 11.5 |
| vtoi degeneration R1, R2 | 0.159 | +0.005 | 1.3 |
| vtoi tail MREF, MTAIL | 0.000 | +0.000 | 0.0 |
| cccs input mirror M21, M22 | 0.857 | +0.132 | 38.8 |
| cccs copy M31, M32 | 0.423 | +0.158 | 9.4 |
| cccs nMOS mirror input M41, M42 | 0.323 | -0.049 | 5.5 |
| cccs nMOS mirror output M51, M52 | 0.502 | -0.032 | 13.3 |
| cccs pMOS output M61, M62 | 0.331 | +0.019 | 5.8 |
| cccs pMOS degeneration Rs21-Rs62 | 0.283 | +0.043 | 4.2 |
| cccs nMOS degeneration Rs41-Rs52 | 0.188 | -0.070 | 1.9 |
| cccs cascodes | 0.027 | +0.002 | 0.0 |
| cccs regulated inputs | 0.087 | -0.025 | 0.4 |
| cccs sources Mps1, Mps2 | 0.098 | +0.012 | 0.5 |
| cccs split cascodes Mcmc1, Mcmc2 | 0.493 | -0.204 | 12.9 |
| cccs sink and local bias | 0.000 | -0.000 | 0.0 |
| rcnet | 0.003 | -0.000 | 0.0 |
| cmfb | 0.000 | +0.000 | 0.0 |
| bias | 0.000 | +0.000 | 0.0 |
| quadrature sum of the parts | 1.414 |  | 105.6 |
| per-sample sum of the parts | 1.348 | +0.001 |  |
| whole part, first 16 samples | 1.362 | +0.007 |  |
| whole part minus the sum of the parts | 0.032 | +0.006 |  |

### tt

No mismatch: 0.000 mV. Whole part, 30 samples: mean +0.016 mV, sigma 1.372 mV, |mean| +
3 sigma 4.13 mV.

| part | sigma (mV) | mean shift (mV) | share of the whole variance (%) |
| --- | --- | --- | --- |
| vtoi pair M1A-D, M2A-D | 0.466 | +0.008 | 11.6 |
| vtoi degeneration R1, R2 | 0.189 | +0.006 | 1.9 |
| vtoi tail MREF, MTAIL | 0.000 | +0.000 | 0.0 |
| cccs input mirror M21, M22 | 0.858 | +0.108 | 39.2 |
| cccs copy M31, M32 | 0.427 | +0.187 | 9.7 |
| cccs nMOS mirror input M41, M42 | 0.319 | -0.048 | 5.4 |
| cccs nMOS mirror output M51, M52 | 0.501 | -0.034 | 13.3 |
| cccs pMOS output M61, M62 | 0.325 | +0.020 | 5.6 |
| cccs pMOS degeneration Rs21-Rs62 | 0.334 | +0.051 | 5.9 |
| cccs nMOS degeneration Rs41-Rs52 | 0.224 | -0.084 | 2.7 |
| cccs cascodes | 0.029 | +0.001 | 0.0 |
| cccs regulated inputs | 0.074 | -0.029 | 0.3 |
| cccs sources Mps1, Mps2 | 0.103 | +0.014 | 0.6 |
| cccs split cascodes Mcmc1, Mcmc2 | 0.461 | -0.192 | 11.3 |
| cccs sink and local bias | 0.000 | +0.000 | 0.0 |
| rcnet | 0.005 | -0.000 | 0.0 |
| cmfb | 0.000 | +0.000 | 0.0 |
| bias | 0.000 | +0.000 | 0.0 |
| quadrature sum of the parts | 1.422 |  | 107.4 |
| per-sample sum of the parts | 1.355 | +0.008 |  |
| whole part, first 16 samples | 1.369 | +0.014 |  |
| whole part minus the sum of the parts | 0.044 | +0.007 |  |

Degeneration, with the new unit sizes, cut the mirror devices' parts at ss_cold: the pMOS
input diodes M21 and M22 from 1.53 to 0.86 mV and the nMOS input diodes M41 and M42 from 1.19
to 0.32 mV. The source resistors' own mismatch comes back as 0.28 mV (pMOS)
and 0.19 mV (nMOS). The input diodes still give the largest part, 39 % of the variance. The
split cascodes are now the third part at 0.46 to 0.49 mV, because they were made small at a
low W/L to keep the B hold's margin (design note on the common-mode holds). The vtoi pair
keeps its 0.47 mV and now counts for 12 %. The residue is 0.03 to 0.04 mV of sigma. The
sign-off of CI on commit "cccs: split cascodes Mcmc1, Mcmc2 at 6u/2.83u" (rcnet, cmfb and
cccs extracted, 30 samples) gave 4.66 mV at ss_hot and ff_hot, 0.4 to 0.5 mV above these
schematic figures, at corners that these tables do not cover, so the layout's share is not
split here.

## Before the degeneration

`make offset-breakdown` on commit "startup bench: dead-circuit line at half of this
revision's 2.4 mA" (schematic netlists: CCCS nMOS mirror units 5u/3u, RVCN 23.6k, vtoi pair
units 112u/1.4u, no source resistors). The whole part gave 8.22 mV at ss_cold and 7.89 mV at
tt (|mean| + 3 sigma). At ss_cold:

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
