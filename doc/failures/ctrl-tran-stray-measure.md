# ctrl_tran: a measure meant to find nothing voided the run

## Symptom

The first run of the new FAST bench (`signoff sim signoff/trovane.toml ctrl_tran --corner tt`)
put every output edge on its tick and printed tick_errors = 0, but the row came back as not
measured: "the measure pch_b_extra, wle_extra, rwle_extra, sae_extra, last_extra found
nothing, and other figures rest on it".

## Cause

To catch a stray pulse, each output had a measure of the rising edge after the last expected
one, which should find nothing. signoff treats a measure that finds nothing as a failed
check, which is right, because a failed measure in ngspice keeps whatever value it had.

## Fix

Each output now measures its last rising edge (`rise=last`) and compares it with the last
expected one, as the first ctrl_tran did. A stray pulse after the expected edges moves it, and
one in between shifts the counted edges off their ticks.
