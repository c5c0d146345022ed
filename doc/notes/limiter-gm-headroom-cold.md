# Gm collector-base forward bias at the slow, cold corner

With the limiter loads split equally between VCC and the common-mode reference, LO_CM rose 0.5 V per volt of VCC but sat at 1.60 V at ss_cold. The core's Gm collectors (the quartet emitters) then came within 0.34 V of forward-biasing the Gm base-collector junctions with the LO at 0.1 V a side and a -30 dBm tone (run `build/work/core/core_ss_r2`), which leaves nothing for the -3 dBm LO and -20 dBm tones of the headroom check.

The split is now 1.39 kohm to VCC and 2.08 kohm to the reference, which keeps the 833 ohm signal load and raises LO_CM by about 0.13 V at 2.3 V. LO_CM now rises 0.61 V per volt of VCC (bench `limiter_cm.sp`).
