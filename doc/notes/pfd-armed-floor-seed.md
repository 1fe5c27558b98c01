# Detector and pump: a seed without a zero on the armed floor

Since the pump's floor was armed at a replica level for long dn pulses, the pfd_pump bench finds no detector zero at some mismatch seeds. The charge into the held vtune does not rise with the lag near lock, so the bench stops and that seed gives no static error, spur or gain. With the first armed floor ss_hot sample 6 and tt sample 10 failed this way. With the floor as committed (the pull-down cut while armed, the arming held after long pulses) those two read 0.7 and 1.2 % gain error, and tt sample 6 fails instead (clean-clone run of make test, 2026-12-23, schematic). Before the arming every seed gave figures.

## Cause

Not found. The reset pulse near lock is 0.42 to 0.73 ns over the corners, and the arming delay is 1.2 to 2.2 ns at nominal values, so the arming should not fire in lock. Two things remain to be checked on that seed: whether the delay's RC with mismatch arms on the longer pulses at negative lag, and whether the matching loads added on up and upb change the switch edges.

## Status

Not mended. The rows static_phase_error, reference_spur and detector_gain_error stand in the pending list for that seed, with the other 29 seeds at 12.5 ps, -43.9 dBc and 8.7 % at worst.
