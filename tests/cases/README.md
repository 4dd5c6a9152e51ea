Own test inputs: layouts and spectra drawn or written by short scripts of this project, and in
`symmetry/` one extraction that signoff wrote from the project's own layout, with the intent beside it.
