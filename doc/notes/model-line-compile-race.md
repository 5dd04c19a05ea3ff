# Line model compiled by runs side by side

Three model runs started together each found the compiled line out of date and ran OpenVAF onto the same output file, and two of them failed to link. Each run now compiles to a file of its own, named by process, and renames it into place, and the model bench compiles the line once before it starts its runs.
