** Garbled: comments only.
*.PININFO Y:O A:I VDD:B VSS:B
