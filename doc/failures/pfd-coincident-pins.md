# Netlisting stopped by coincident pins

## Seen
`make build/netlist/pfd.spice` failed with xschem exit code 10, although a netlist was written and no message was printed.

## Cause
In the stacked gates, the drain pin of one transistor and the source pin of the transistor below it sat on the same point, 60 units apart in y. xschem flags pins of two instances that touch without a wire or label between them, and the make rule treats any nonzero exit as a failure.

## Fix
Stacked devices are placed 80 units apart, so every pin end carries only its own label.
