* Solver of the transient testbenches, included by each of them
* KLU orders the extracted blocks' coupling capacitances with far less fill-in than Sparse in a
* transient (design notes, "Slow transients on the drawn DC loop"). The ac, loop and noise
* testbenches keep Sparse: KLU breaks .noise, and it failed an operating point that Sparse's gmin
* stepping found.
.options klu
