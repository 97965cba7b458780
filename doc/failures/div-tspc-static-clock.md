# TSPC stages draw current when their clock stops

## Seen
With cml_div2 disabled (en low) and two tspc_div2 stages on its output, the bench drew 59 uA from vdd at typical although every branch of cml_div2 itself drew nothing and iref accounts for 20 uA. In an operating point with the clock held, a pair of tspc_div2 stages drew 39 uA (clock low) and 75 uA (clock high) at typical, 17 uA at slow and 61 uA at fast.

## Cause
A TSPC stage is dynamic. With the clock held low, qb is held only by its own capacitance, and with the clock held high, y is. Leakage sets such a node near mid-rail, so the output buffer and the next stage's inputs conduct.

## Fix
None. Every tspc_div2 is clocked whenever the loop runs, and a keeper on each dynamic node would cost speed at the slow corner. The current only appears in the OFF state, on the stages whose clock stops (the oscillator chain and the feedback counting divider), and is of the order of 10 to 40 uA per stage.
