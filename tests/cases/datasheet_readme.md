# Macro

## 1. Design

A macro.

## 2. Pins

The macro's pins are listed in the following table.

| Pin | Kind | Description |
|---|---|---|
| RFIN | RF input | 50 Ohm, AC-coupled on the macro |
| G[4:0] | digital input | gain code, 0 is the reference (highest) state |

## 3. Results

None.
