# drawn core: Magic script, then EXTBlock over the rppd bodies

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

build/layout/core.gds: layout/core.tcl layout/extblock.py
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl >build/layout/magic.log 2>&1 </dev/null || { tail -20 build/layout/magic.log; exit 1; }
	@grep -q '^core: ' build/layout/magic.log || { tail -20 build/layout/magic.log; echo "magic did not finish core"; exit 1; }
	klayout -zz -r layout/extblock.py -rd gds=$@
