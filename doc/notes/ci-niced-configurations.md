# Small configurations at the lowest priority

**Failure.** To shorten CI's wall time, commit 9951e67 ran signoff/comparator.toml and
signoff/dac.toml under nice -n 19 beside signoff/miclockin.toml. Its clean-clone run of .ci/run
ended after 53 minutes with signoff/dac.toml failed: six of the 40 search runs of
residual_dc_extracted had not finished after signoff's 30-minute time-out, and its DRC took
2194 s against 51 s.

**Cause.** signoff's time-out counts wall time, and a starved process at the lowest priority
spends that time waiting for a core while the channel's runs hold all eight.

**Fix.** The change was reverted: the three configurations run side by side at one priority,
as in commit 81c7be3, whose clean-clone run passed in 61 minutes on the same machine.
