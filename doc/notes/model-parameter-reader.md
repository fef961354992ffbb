# Model read half a line as a parameter

The first reader of the model's parameter file took each line with `$sscanf(line, "%s %g")`, which stops at the first character that cannot belong to the number. A line such as `c2 0.2p` was read as 0.2 F, and `c2 2e-13 4e-13` as 2e-13 with the rest ignored. The model tests (tests/test_model.py, garbled files) found it, and the reader also let a fractional point count and a divider tap with no capacitance through.

Fix: the reader now counts the words of each line and requires exactly a name and a number made of digits, sign, point and exponent only. It rejects a fractional count, a tap whose capacitances sum to zero and a negative wire load, and names the parameter that is given twice or left out.

The whitespace test compares character codes. Icarus reads `"\r"` in a string literal as a plain r, so the first version of the word count split names at every r.
