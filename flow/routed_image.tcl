# ==============================================================================
# routed_image.tcl : picture of the routed logic
# ==============================================================================
# Made from the run of flow/run_flow.sh into build/flow by
#   QT_QPA_PLATFORM=offscreen openroad -no_init -exit flow/routed_image.tcl
# save_image needs the GUI's event loop even off screen, so the picture is
# taken inside gui::show.
read_db build/flow/results/ihp-sg13g2/pwdc_control/base/6_final.odb

gui::show {
  gui::fit
  gui::set_display_controls "Nets/Power"  visible false
  gui::set_display_controls "Nets/Ground" visible false
  gui::set_display_controls "Misc/Scale bar" visible true
  save_image -resolution 0.25 doc/logic_routed.png
} false
