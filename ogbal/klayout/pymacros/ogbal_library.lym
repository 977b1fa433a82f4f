<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>Ogbal PCell library</description>
 <version/>
 <category>pymacros</category>
 <prolog/>
 <epilog/>
 <doc/>
 <autorun>true</autorun>
 <autorun-early>false</autorun-early>
 <shortcut/>
 <show-in-menu>false</show-in-menu>
 <group-name/>
 <menu-path/>
 <interpreter>python</interpreter>
 <dsl-interpreter-name/>
 <text># ------------------------------------------------------------------------
# ogbal_library.lym   Registers the Ogbal PCell library
# ------------------------------------------------------------------------

import ogbal.pcells

ogbal_library = ogbal.pcells.register()
</text>
</klayout-macro>
