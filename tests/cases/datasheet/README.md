# Laitro

Laitro is a fractional-N bang-bang digital PLL
for the fixture.

```
 a diagram
```

## Results

Text before the table.

| Row or figure | tt |
|---|---|
| old | 1 |

Text after the table.

## Ports

| Port | Direction |
|---|---|
| ref_in | input |

## Registers

| Address | Name |
|---|---|
| 0x00 | CHANNEL |
