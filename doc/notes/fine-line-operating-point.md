# Operating point of the fine line at ff

At ff (-40 C) the operating point of the fine line with the tile buffer failed from a zero start. Gmin and source stepping both failed and every node came back as NaN, while the same deck converged at tt and ss. A `.nodeset` on the stage outputs, the virtual rails, the bias nodes and the DAC legs brings it in at every corner, so the benches carry one. A deck that includes the fine line at ff will need the same.
