# Lock detector bench: a search record lost between runs

## What failed

With the near-window searches added, the lockdet bench stopped with `vector valid_near is not available`
and printed no window.

## Cause

The flag that records whether a search saw both answers was made with `let` after the first tran. A vector
made that way lives in that run's plot, and every `reset` and `tran` of the next search makes a new plot, so
the flag was gone when the next search read it. The lock window's own flag was made before any tran, in the
constant plot, which is why it had worked.

## Fix

Each search ends by copying its flag into a shell variable (`set`), which no plot owns, and the bench prints a
window only when both of its searches saw both answers.
