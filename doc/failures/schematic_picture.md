# Schematic pictures cut short

## Symptom
`xschem --png` wrote nothing on this machine, and `xschem -x --svg` wrote a picture of
medro_nonovl without its title or the notes below the bottom rail. ImageMagick's own SVG
reader turned the same file into devices without wires or text.

## Cause
xschem draws PNG through the X server, and there is none here. Without X it also has no
font metrics, so its full zoom covers wires and symbols but not free text.

## Fix
Export the SVG from a script that zooms to a box taken from the `N`, `C` and `T` lines of
the file, with room for the text, and convert it with rsvg-convert (Debian's librsvg2-bin):

```
xschem -q -x --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc \
    --tcl 'set dark_colorscheme 0' --script picture.tcl xschem/medro_nonovl.sch
rsvg-convert -b white build/png/medro_nonovl.svg -o build/png/medro_nonovl.png
```

where picture.tcl holds `xschem zoom_box X1 Y1 X2 Y2`, `xschem print svg FILE WIDTH
HEIGHT` and `xschem exit closewindow force`. A lab_pin text is about 16 units a character,
so leave about 120 units beside a gate for a label such as trimb4.
