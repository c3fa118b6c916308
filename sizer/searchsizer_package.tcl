package provide searchsizer 0.1
package require searchsizer::topology
package require searchsizer::sizes
package require searchsizer::write
package require searchsizer::spec
package require searchsizer::corners
package require searchsizer::optable
package require searchsizer::models
package require searchsizer::compare
package require searchsizer::predict
package require searchsizer::transient
package require searchsizer::search
