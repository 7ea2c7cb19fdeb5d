# Pump charge against phase in the held loop

The settle bench takes the locked phase, which sets the start's phase, from whole-netlist runs
with the pump running into held filter nodes. It first assumed that the charge a period is Q0
plus Icp times the offset, with Icp from the pump's DC run (152 uA at tt). One run far from
lock then put the aim 220 ps (tt) to 1 ns (ss_hot) away from the phase that the loop locked
at, and at ss_cold the aim fell outside the phases that the release can reach.

The held runs at tt show why. The charge a period rose by 180 uA a picosecond from -660 to
-40 ps and by roughly 380 uA from there to the locked phase near +50 ps, and up to about 600 uA
a picosecond on the up side. Near lock the pump delivers two to four times its DC current per
picosecond of skew. The pump-and-PFD block run of the first review gave 141 to 172 uA in 50 ps
steps, so the cause lies in what differs in the loop, and it is not found yet. It also means
the loop's gain near lock is above the one the loop bench uses.

The bench now runs up to four held runs. Each later run starts at the secant estimate of the
last two, kept within 0.3 ns of zero, and the runs stop once one delivers less than 10 fC.
