# Flow state files with an empty HOME

## What happened

With HOME empty, as in CI, a run of `bash flow/run.sh` passed, but Yosys wrote its command history to /.local/state/yosys and KLayout, which merges the final GDS, made /.klayout. Both ended up in the root folder, outside the project, and a CI machine need not let a job write there.

## Fix

run.sh gives the flow's make a HOME of its own in build/flow/home, so both tools keep their state inside the build. A rerun with HOME empty left nothing outside build/flow, and nothing under the flow's installation changed.
