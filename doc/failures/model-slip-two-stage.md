# The model stopped seeing the latch load slip with the two-stage limiter

## What failed

The planted fault latch_load_slip_model drew the plain latches' loads at twice their length and expected model_sens30 (the model's minimum input amplitude at 30 GHz, at most 100 mV) to fail. With the second limiter stage the model gave 9.8 to 35.2 mV over the corners on the patched copy (`signoff sim signoff/prescaler.toml model_curve`, extracted core), so the fault was no longer caught, while the transistors still failed div30_100mv at slow_hot (100 %). With one limiter stage the same model row had given 140.4 mV at slow_hot.

## Cause

The second stage raises the clock at the core by about 6 dB, and the model's answer at 30 GHz falls with it. At twice the load length the slowed core still divides 30 GHz in the model from 35 mV at slow_hot, where the transistors do not divide at 100 mV. That is a disagreement of more than 9 dB on a core far slower than the design, which the model's agreement rows (24 and 30 GHz at tt, on the design itself) do not cover.

## Fix

The planted slip draws the loads at three times their length (l=2.85u). On the patched copy the transistors fail div30_100mv at slow_cold and slow_hot (100 %, 0.0647 % at tt) and the model divides at no amplitude up to 1400 mV at tt and slow_hot (model_curve, extracted core, one run per corner). The model's miss at twice the load length is kept here; it is not a row.
