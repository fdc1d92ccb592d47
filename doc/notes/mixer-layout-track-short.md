# OUTI shorted to OUTQ at the axis of the mixer layout

## What happened

The first extraction of the mixer pair (`signoff extract signoff/mixer.toml mixer`) stopped with "the ports OUTI and OUTQ are shorted".

## Cause

Above and below the MIM array, each top plate joins its net on one of two Metal4 tracks, the net with two units of a half row on the near track. Because the array is its own mirror image with I and Q swapped, the net on the left near track is on the right far track. The script ended the left near track and started the right near track at the same point of the axis, so the two nets met there.

## Fix

The left near track now turns down the axis on Metal4 into the right far track, and the other net bridges on Metal3 from the left far track to the right near track. Q takes the bridge below the array and I above it, so each net carries one bridge. The next extraction matched the schematic.
