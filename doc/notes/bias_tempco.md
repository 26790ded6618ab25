# Resistor-referenced bias too low and rising with temperature

## What failed

The first ib_cp output gave 36 uA at 27 C and rose from 32 uA at -40 C to 41 uA at 125 C (schematic, tt models, temperature sweep).

## Cause

The Vbe/R resistor was twice the intended value, so the Vbe share carried 24 uA instead of about 50 uA. The PTAT share then dominated the output and its slope.

## Fix

We set the resistor to 15 kOhm and the PTAT share to 0.30 of the output. With tt models, ib_cp now stays between 49.3 uA and 49.9 uA from -40 C to 125 C. Its spread over process follows the rppd sheet resistance, which the pump calibration trims.
