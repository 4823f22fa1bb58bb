# Trim span against the mid-code frequency

## Symptom
With a linear 6-bit C-DAC, the range bench showed the fast corner's untrimmed frequency
at 27 C and 1.8 V out of reach (headroom -3.7% at 3 sigma), and any unit large enough to
reach it put code 100000 at 0.95 MHz at tt, on the osc_typ limit, with trim residuals of
0.6% at ss.

## Cause
The kit's corners are lopsided: against typical, ss runs at about 0.80 and ff at about
1.30 at the trim point, a span of 1.6 to 1.7 with mismatch. With code 100000 near
1.00 MHz, 32 codes must cover the slow side and 31 codes the wider fast side. A linear DAC
cannot do both with steps under 1% of C_S.

## Fix
trim5 also selects the unit of the lower five bits: 10.9 fF below code 32, and 32 low units
plus 17.3 fF a step from code 32 on. Within each range the steps are binary. The trim
search fits only codes of one range, because the step from 31 to 32 crosses between the
arrays.

## Later
The two ranges left a step of 1.07% of C_S at code 32. The segmented DAC that replaced them
keeps every step under 0.9% over a span of 1.72, with code 100000 near 0.957 MHz at tt.
