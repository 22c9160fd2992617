# Stale GDS after a failed layout script

When the layout script stopped on an error, KLayout wrote nothing and make failed, but the GDS of the previous run stayed in build/gds/ and a following signoff run judged that older layout without a word. The make rule now deletes the GDS before it runs the script.
