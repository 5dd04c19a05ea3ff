# Model code pins one reference cycle early

With the coarse sweep and the fine table at the landing code, the model's delay at the landing codes came within 0.3 ps of the transistor deck's, yet a replay of the per-cycle rising skew of both loops at ss showed each of the model's moves one reference cycle ahead of the transistor line's. Both decks give the code pins the routed latency of the corner after ctl_clk, but the model's divider raises ctl_clk 1 ps plus four logic delays after the falling reference edge, where tspc_div8 in the transistor loop raises it 22.4 ps (tt), 30.3 ps (ss) and 17.1 ps (ff) after it (transistor loop runs outside sign-off, 2026-12-24). At ss the routed latency plus that lag puts the pins past the launch of one more reference edge, so the model's line took a move one edge earlier than the transistor line.

The model's code pins now take the difference (DIVIDER_LAG in lubin/model.py) on top of the routed latency, and the loop bench prints both decks' ctl_clk lag (ctl_clk_lag_ps, model_ctl_clk_lag_ps) so that a change of the divider shows as a difference between them.
