# Noise estimate

The noise row is an estimate of the input-referred noise at 70 C, built from the OTA's .noise and kT/C rather than from a transient. The OTA's output current noise is expressed as xi, in units of 4kT Gm, and four terms add in power:

| Term | Expression | Source |
|---|---|---|
| sampling | kT/C_A | C_A = 5 pF |
| regeneration | xi kT/C_A | .noise of the OTA, output held at cm |
| auto-zero | xi kT/(ratio C_AZ), ratio = Gm/gm_aux | the same .noise, and the gm of a second OTA driven on azn |
| cm | kT/C_cm | .noise of the ladder's cm from 0.1 Hz to 1 MHz |

The noise bench (benches/noise.sp) runs the OTA at code 8 with its inputs at cm and its output held at cm, so the output current noise is the short-circuit noise that the growth integrates. The post script (measure/noise_budget.py) weights that spectrum as derived below, prints xi, its share by device group and its flicker part, and the terms.

## Regeneration

```
C_A dv/dt = Gm v + i_n(t)
```
The OTA is a negative conductance on C_A, and its noise current adds to the growth current.

```
v(t) = exp(t/tau) [v_0 + (1/Gm) integral_0^inf g_r(s) i_n(s) ds],  g_r(s) = exp(-s/tau)/tau
```
The noise is referred to the sample v_0 through the growth's own window g_r, which has unit area. The integral is taken to infinity because a small sample grows for more than 4 tau before it crosses (1 mV crosses at count 74, 4.6 tau).

```
|H_r(f)|^2 = 1/(1 + (2 pi f tau)^2)
```
In frequency the window is a first-order low-pass at 1/(2 pi tau), 4.0 kHz for tau = 40 us.

```
sigma_r^2 = S_i/(4 tau Gm^2) = xi kT/C_A   for white S_i = 4kT xi Gm
```
Its noise bandwidth is 1/(4 tau), and tau Gm = C_A.

## Auto-zero

```
C_AZ dv_az/dt = -gm_aux v_az + i_n(t)
```
While az is closed the output current charges C_AZ, and the auxiliary input's current gm_aux v_az follows i_n through a window g_a(u) = exp(-u/tau_AZ)/tau_AZ that looks back from the end of the phase, with tau_AZ = C_AZ/gm_aux.

```
r = exp(-T_AZ/tau_AZ)
```
One phase of T_AZ = 108.75 us (az closes at 16.5 T and opens at 60 T) keeps a share r of the value stored a frame earlier (0.34 at every corner), so the stored window reaches into earlier frames with weights r^k. Its area stays 1, and the integral of g_a^2 stays 1/(2 tau_AZ), whatever T_AZ is.

```
v_n = (1/Gm) [ integral g_r(s) i_n(s) ds - integral g_a(u) i_n(-t_hold - u) du ]
```
During the growth the stored current is subtracted from the live one. The stored window ends t_hold = 11.25 us (60 T to 64.5 T) before the growth begins.

```
sigma^2 = xi kT/(Gm tau) + xi kT/(Gm tau_AZ) = xi kT/C_A + xi kT/(ratio C_AZ)
```
For white noise the two windows never overlap, so their variances add. This gives the regeneration and auto-zero rows.

## Flicker noise and the band

```
H(f) = H_r(f) - H_a(f),  H_r = 1/(1 + j 2 pi f tau)
H_a = exp(j 2 pi f t_hold) P(f)/(1 - r exp(j 2 pi f T_frame)),  P = (1 - exp(-(1/tau_AZ - j 2 pi f) T_AZ))/(tau_AZ (1/tau_AZ - j 2 pi f))
```
The input-referred noise is i_n/Gm seen through the difference of the two windows, with T_frame = 400 us.

```
H(f) ~ j 2 pi f T_d,  T_d = tau + t_hold + tau_AZ - T_AZ r/(1 - r) + T_frame r/(1 - r) = 300 us
```
At low frequency the stored sample equals the live noise, and T_d is the distance between the centres of the two windows. It is of the order of a frame, because the stored sample carries r/(1 - r) of earlier frames.

Flicker noise below about 1/(2 pi T_d), 530 Hz, is therefore cancelled: |H|^2 falls as f^2, so a 1/f density enters with a weight that falls as f and its integral converges without a chosen lower edge. Above about 3 kHz the stored sample no longer follows the noise, and flicker noise enters through both windows as white noise does. At tt, |H|^2 is 0.02 of the uncorrelated sum |H_r|^2 + |H_a|^2 at 100 Hz, 0.25 at 500 Hz and 0.4 at 1 kHz.

```
xi = integral S_i(f) W(f) df / (4kT Gm),  W = |H(f)|^2 / (1/(4 tau) + 1/(4 tau_AZ))
```
The bench takes xi as the mean of the whole spectrum, flicker included, under the unit-area weight W. A white spectrum gives its own xi, and the regeneration and auto-zero rows then add up to the variance of v_n for any spectrum. Their split between the two rows is exact for white noise only.

The weight fixes the band. At tt, 90% of xi accrues between 1.0 and 31 kHz, and half of it below 5.7 kHz (by hand from the spectrum of the tt run below). The .noise runs from 1 Hz to 1 MHz at 20 points a decade, which holds 99.8% of the area of W, and the post script fails when the spectrum holds less than 99%. Each device group's share and the flicker part (every 1overf generator) are taken under the same weight.

The constants of W are the following:

| Constant | Value | Origin |
|---|---|---|
| tau | 40 us | the trim's target at every corner, not C_A/Gm at the bench's code 8 |
| tau_AZ | ratio C_AZ tau/C_A, 101 to 102 us | ratio from the bench at code 8 |
| T_AZ | 108.75 us | 16.5 T to 60 T |
| t_hold | 11.25 us | 60 T to 64.5 T |
| T_frame | 400 us | 160 slots |

From the tt spectrum by hand, T_AZ of 80 or 150 us moves xi by +0.10 or -0.05, t_hold of 20 us by -0.19, and tau of 30 or 50 us by +0.14 or -0.02. The regeneration window alone, without the cancellation, would read xi = 15.8 from the same spectrum, and more as its lower edge falls.

The bench formerly took xi as the plain mean of the spectrum's points from 1 to 20 kHz. That band leaves out the flicker noise between 300 Hz and 1 kHz that W keeps, and weights 10 to 20 kHz, where the spectrum rises towards the return mirror's pole, as heavily as 1 to 5 kHz. The two errors nearly cancel in this OTA.

## Device groups

Devices are grouped by instance name in the bench's hierarchy (xdut is the OTA under test). A device that falls in no group, or in two, fails the post script, and so do groups whose sum differs from xi by more than 0.1%.

| Figure | Instances |
|---|---|
| xi_main_pair | xdut.xpp*, xdut.xpn* (base and trim slices) |
| xi_aux_pair | xdut.xpa* |
| xi_load_n | xdut.xnld*, xdut.xnrd* |
| xi_mirror_n | xdut.xnlm*, xdut.xnrm* |
| xi_cascode_n | xdut.xncl, xdut.xncr |
| xi_mirror_p | xdut.xpmd*, xdut.xpmo* |
| xi_cascode_p | xdut.xpcd, xdut.xpco |
| xi_tail | xdut.xqtm*, xdut.xqta* |
| xi_steering | xdut.xib*, xdut.xsp*, xdut.xsn*, xdut.xsa*, xdut.xndp* (drain steering and dump) |
| xi_cascode_bias | xdut.xqcn*, xdut.xnrp*, xdut.xnsp*, xdut.xprp* |
| xi_bias | every device of xbias (eritau_bias), reaching the output through vbp |
| xi_rest | the bench's own parts: xaux (the OTA for gm_aux), xladder, rload |

## Results

Noise bench at 70 C, `signoff sim`, one run per corner with the constants above. The previous band's figures come from the same bench at commit 9a4e878, with the flat 1 to 20 kHz band.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| xi, 1 to 20 kHz (previous) | 10.29 | 10.26 | 10.76 |
| vn_uv (previous) | 121.7 | 121.5 | 124.2 |
| xi | 10.14 | 10.04 | 10.67 |
| xi_flicker | 0.96 | 0.96 | 1.09 |
| xi_mirror_n | 5.59 | 5.21 | 5.99 |
| xi_bias | 1.76 | 2.18 | 1.75 |
| xi_load_n | 1.38 | 1.27 | 1.51 |
| xi_mirror_p | 0.95 | 0.93 | 0.96 |
| xi_main_pair | 0.38 | 0.37 | 0.39 |
| xi_aux_pair | 0.038 | 0.036 | 0.039 |
| xi_cascode_n | 0.021 | 0.025 | 0.017 |
| xi_tail | 0.017 | 0.018 | 0.016 |
| xi_cascode_p | 0.0010 | 0.0009 | 0.0010 |
| xi_cascode_bias | 0.0002 | 0.0003 | 0.0003 |
| xi_steering, xi_rest | below 2e-6 | below 2e-6 | below 2e-6 |
| gm_ratio | 8.46 | 8.43 | 8.50 |
| tau_az_us | 101.6 | 101.2 | 102.0 |
| vn_regeneration_uv | 98.0 | 97.5 | 100.5 |
| vn_autozero_uv | 61.5 | 61.3 | 63.0 |
| vn_sampling_uv | 30.8 | 30.8 | 30.8 |
| vn_cm_uv | 16.5 | 15.7 | 17.3 |
| vn_uv, against 80 | 120.8 | 120.3 | 123.8 |

The table above is of the OTA of commit 9a4e878 with the bias feeding vbp straight from its diode. The present OTA, with long triode bottoms in the nMOS loads and mirrors, the faster return mirror and the auxiliary pair sliced on every bit, and the bias with its low-pass on vbp, reads as follows (noise bench, signoff sim of 246747d, 70 C). With the kit's models a stack of segments reads quieter than one device of the same W/L, not noisier: the mirror outputs gave xi of 10.9 as one l = 20 um device and 3.1 as four 17.75 um segments (by hand, tt, 70 C, design notes), and the models use tnoimod=1.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| xi | 5.98 | 5.69 | 6.33 |
| xi_flicker | 0.343 | 0.323 | 0.398 |
| xi_mirror_n | 3.51 | 3.31 | 3.76 |
| xi_mirror_p | 1.17 | 1.15 | 1.19 |
| xi_load_n | 0.863 | 0.805 | 0.923 |
| xi_main_pair | 0.365 | 0.36 | 0.367 |
| xi_bias | 0.0135 | 0.00439 | 0.0308 |
| xi_aux_pair | 0.0504 | 0.048 | 0.0527 |
| gm_ratio | 7.07 | 7.34 | 7.03 |
| tau_az_us | 84.8 | 88.1 | 84.4 |
| return_pole_khz | 80.8 | 74.4 | 88.8 |
| vn_regeneration_uv | 75.3 | 73.4 | 77.5 |
| vn_autozero_uv | 51.7 | 49.5 | 53.3 |
| vn_sampling_uv | 30.8 | 30.8 | 30.8 |
| vn_cm_uv | 16.4 | 15.7 | 17.3 |
| vn_uv, against 80 | 97.8 | 95.0 | 100.5 |
