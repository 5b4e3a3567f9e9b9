# Layout picture came out black and white

The first picture of the ladder from layout/plot_layout.py showed outlines and stipples in black only, although the kit's layer properties had loaded with their colours. The last argument of `LayoutView.save_image_with_options` is `monochrome`, and it had been given True.

Fix: the call passes False there, with oversampling 2; the picture is about 32 kB at 640 pixels high.
