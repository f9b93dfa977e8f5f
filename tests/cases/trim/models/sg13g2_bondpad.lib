* sg13g2_bondpad.lib  Stand-in kit: no devices
