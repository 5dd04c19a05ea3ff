# Fallback write lost in the reset synchronizer

The model bench's fallback sequences released rst_n halfway between controller edges 1 and 2 and wrote CONTROL = 1 across edge 3. The two-flop reset synchronizer sets reset_n only as a result of edge 3, so at that edge the register block was still held in reset and the write was dropped without a trace. mode stayed 0 and fall_enable stayed 1, and the fallback rows of the model were measured with the falling loop running. The bench saved no mode and could not notice.

The controller now shows in STATUS whether the synchronizer has released the registers (bit 11) and flags a write that arrived while they were held (bit 12, cleared by a CONTROL write with bit 3). The model's sequences write one edge after the release, and the model bench reads the mode back through the register port in every segment and stops when it differs from the mode that the segment asks for. The logic bench case write_before_release presents a write at the releasing edge and checks that it is refused and flagged.
