# Layout stage: canvas, circuits, cells, TMR assembly, pins, ties and GDS
