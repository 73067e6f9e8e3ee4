Output resistance of the stage from an AC run
=============================================

An AC run that drove a test current into the held virtual ground read 52 MOhm as the stage's
differential output resistance. The current it measured was the Miller current of mid_stage,
not the stage's own. ``model/blocks/stage.spice`` steps the held virtual ground by 2 mV at DC
instead, with no mid_stage attached, and reads about 1.0 GOhm at tt.
