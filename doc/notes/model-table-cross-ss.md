# Model table cross at ss with the thermometer line

The first model bench run at ss with the thermometer fine line stopped in its transistor table: the crossed setting (rise 0, fall 96 at 5.0 GHz and 50 % input) gave rising-edge delays that spread by 16 ps over the last measured edges. The new line spans about 102 ps at ss, against about 78 ps for the current-starved line, so a 96-code cross moves the falling edge some 77 ps against the rising one and leaves a short, unsettled low phase. The crossed setting is now rise 48 and fall 96, whose codes both lie in the table's matched set, so the fit still separates the cross term from the curve.
