* extraction log pasted by mistake

* no circuits here
