# Ring layout: a pad of its own over each end of a stack's outer fingers cost more than the bar

Cause: to keep the data device's gate bar from crossing the stack's output strip where it leaves the diffusion,
chain() gave each of the two outer fingers a pad of its own over the diffusion's ends. Extracted
(`signoff extract signoff/ring.toml mdll_ring`, the working tree after commit f51e0f8), n1's coupling to REF
rose from 0.8 to 1.0 fF (REF's pads and track now at both ends of the stack) and RING's ring-channel track ran
2 um longer (its pad at the stack's far end).

Fix: both stacks join their outer fingers by one bar over the diffusion again, its pad at the end next to
stage 2 (chain(..., bar=True)): the feedback's stack in the step that read 991.4 / 1026.0 MHz at ss -40 / 125 C
(with the switches of bits 1 and 2 folded; 981.5 / 1015.9 before), the reference's in the next (995.0 /
1029.5, n1 to REF 0.8 fF again).
