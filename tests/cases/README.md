# Measurement test inputs

These files are written for the measurement tests and are not simulator output.

| File | Fault |
|---|---|
| garbled_tone.txt | a tone file whose 18th row holds a word where a number belongs |
| short_tone.txt | a tone file of a single row |
| columns_tone.txt | a tone file whose 6th row has three columns instead of four |
