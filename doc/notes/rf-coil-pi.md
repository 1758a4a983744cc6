# Coil model stopped ngspice

## Seen
The first deck with the coil model stopped while reading the netlist with `Undefined parameter [pi]` on the series resistor line of `coil`.

## Cause
ngspice does not define `pi` inside brace expressions of a subcircuit parameter, so `{2*pi*2.44e9*l/10}` cannot be evaluated.

## Fix
The resistor is written as `{2*3.14159265*2.44e9*l/10}`, which gives Q = 10 at 2.44 GHz for every value of `l`.
