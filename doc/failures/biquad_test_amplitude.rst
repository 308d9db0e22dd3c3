Test-mode amplitude and frequency ratio with Rt of 180 kOhm
===========================================================

With Rt = 180 kOhm, as planned, the oscillation settled at 560 to 590 mVpp and the frequency ratio was 0.919 at ss_cold, 0.934 at tt and 0.931 at ff_hot (`signoff sim signoff/gigquad.toml test`). The ratio falls as the amplitude grows, and the damping OTA in test mode has a linear range It/Gm3t of about 0.1 V (0.9 uA over 9 uS), so the amplitude that Gm3t Rt = 1.8 implies is larger than the plan's 300 to 400 mVpp.

Rt is now 150 kOhm. The amplitude is 300 to 420 mVpp and the ratio 0.939 to 0.945 over the three corners, and start-up takes at most 22 us at ff_hot. Gm3t Rt is then about 1.3 at ff_hot and 1.4 at tt, below the plan's 1.8, so the start-up margin of the design review's finding 3 is smaller than planned. A damping OTA with a narrower linear range in test mode would restore it without raising the amplitude.
