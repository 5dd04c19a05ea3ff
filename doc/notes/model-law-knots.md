# Loop bench table with too few fine codes

The loop bench fitted the model's line law from five fine codes (0, 32, 64, 96, 127) at coarse 8. In the transistor loop at ff the rise code ran up to 116 while locking, and there the transistor line was up to 5.5 ps longer than the model's law, because the step of the starved line grows fastest above code 96 and the curve through the five codes could not follow it. At ss the law was 1.0 ps short near code 97. The model then voted at other codes than the transistors around the first reversal, which cost the model agreement row at ss and ff.

The table now takes nine fine codes, 0 to 127 in steps of 16, with the crossed setting and the two neighbouring coarse codes. The fine settings share two runs of the model's shared table, so the table takes less time than the eight separate runs of five codes did (224 to 252 s wall against 264 to 317 s, each beside the detector threshold run). In the loop bench at commit d50929d the model's lock skew at ff came within 0.07 ps of the transistors' (0.77 against 0.84 ps), and agreement met the row at ss (18.4 %) and ff (8.1 %). At tt it missed (34.9 %), for a reason the law does not explain (see the attempts on model agreement under runs/).
