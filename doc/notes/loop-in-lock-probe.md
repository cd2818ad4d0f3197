# Loop: in-lock run lost its data on a stale probe

## What failed

A short in-lock run on the ring-domain logic ran to its end and then stopped on "no such vector xmain.fb"
before writing its waveforms, so no in-lock figure could be taken.

## Cause

The logic now takes fb, so fb became a port of rislok_main and its net is the deck's own fb. The bench still
saved the inner node xmain.fb, which no longer exists.

## Fix

The in-lock deck saves and reads fb at the top level.
