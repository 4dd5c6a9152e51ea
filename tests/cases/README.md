Own test inputs: layouts and spectra drawn or written by short scripts of this project, and in
`symmetry/` one extraction that signoff wrote from the project's own layout, with the intent beside it.
`wires/cases.json` lists plain wires (metal, width and one or two legs in um) that
`studies/wire_resistance_fd.py` draws, extracts and solves.
