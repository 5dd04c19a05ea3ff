# Decision word order differed between the benches

A majority vote does not care where each decision sits in the word, so the three views of decision_shift had grown apart. On transistors the shift register takes each new decision into bit 7 and moves it down towards bit 0. The model's XSPICE register and the logic bench took it into bit 0. Once the vote stopped counting the oldest decisions of the word after a move, the model and the logic bench would have dropped the newest ones instead.

Bit 7 now holds the newest decision in every view, as on transistors, and the vote skips the low bits.
